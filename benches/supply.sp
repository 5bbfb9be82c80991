thevix supply current oscillating at code 63 and disabled, every pin driven from the measured supply
.include cells/thevix_analog.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vref_source vref_drive 0 dc 1.0
rref_source vref_drive vref 1k

* pin drivers
* kit buffers on the measured supply, so any current that a pin draws or returns is counted in vsupply
* disabled from power-up, PHASE high at 4 us, enabled at 8 us, PHASE low at 12.5 us, disabled at 15.5 us
ven_in en_in 0 pwl(0 0 8u 0 8.0002u {vdd} 15.5u {vdd} 15.5002u 0)
vphase_in phase_in 0 pwl(0 0 4u 0 4.0002u {vdd} 12.5u {vdd} 12.5002u 0)
vlow_in low_in 0 0
vhigh_in high_in 0 {vdd}
xdrive_en en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_1
xdrive_phase phase_in vss vss vdd vdd phase sky130_fd_sc_hd__buf_1
xdrive_test low_in vss vss vdd vdd test sky130_fd_sc_hd__buf_1
xdrive_chk low_in vss vss vdd vdd chk sky130_fd_sc_hd__buf_1
xdrive_code0 high_in vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xdrive_code1 high_in vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xdrive_code2 high_in vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xdrive_code3 high_in vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xdrive_code4 high_in vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xdrive_code5 high_in vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1

xdut vdd vss vref en test phase chk code0 code1 code2 code3 code4 code5 flag clk thevix_analog
cclk clk vss 50f
cflag flag vss 10f

* half supply for the edge level, outside the measured supply
emid mid 0 vdd 0 0.5

.options trtol=1 klu

.control
set num_threads=1
save v(clk) v(mid) i(vsupply) i(vref_source)
tran 1n 20u

* disabled: from power-up with PHASE low, with PHASE high, and after running with PHASE low
meas tran vdd_off_a avg i(vsupply) from=2.5u to=4u
meas tran ref_off_a avg i(vref_source) from=2.5u to=4u
meas tran vdd_off_b avg i(vsupply) from=6.5u to=8u
meas tran ref_off_b avg i(vref_source) from=6.5u to=8u
meas tran vdd_off_c avg i(vsupply) from=18.5u to=20u
meas tran ref_off_c avg i(vref_source) from=18.5u to=20u
let disabled_a = (abs(vdd_off_a) + abs(ref_off_a)) * 1e6
let disabled_b = (abs(vdd_off_b) + abs(ref_off_b)) * 1e6
let disabled_c = (abs(vdd_off_c) + abs(ref_off_c)) * 1e6
echo "disabled_phase_low_ua = $&disabled_a"
echo "disabled_phase_high_ua = $&disabled_b"
echo "disabled_after_run_ua = $&disabled_c"
echo "disabled_ua = $&disabled_a"
echo "disabled_ua = $&disabled_b"
echo "disabled_ua = $&disabled_c"

* oscillating: ten periods from 3 us after EN with PHASE high, and from 1.5 us after PHASE falls
meas tran high_first when v(clk)=v(mid) rise=1 td=11u
meas tran high_last when v(clk)=v(mid) rise=11 td=11u
meas tran vdd_high avg i(vsupply) from=$&high_first to=$&high_last
meas tran ref_high avg i(vref_source) from=$&high_first to=$&high_last
meas tran low_first when v(clk)=v(mid) rise=1 td=14u
meas tran low_last when v(clk)=v(mid) rise=11 td=14u
meas tran vdd_low avg i(vsupply) from=$&low_first to=$&low_last
meas tran ref_low avg i(vref_source) from=$&low_first to=$&low_last
* both windows must lie between their start and the next edge of PHASE or EN, or no supply figure is printed
let windows_closed = (high_first ge 11e-6) and (high_last lt 12.5e-6) and (low_first ge 14e-6) and (low_last lt 15.5e-6)
let idd_high = (abs(vdd_high) + abs(ref_high)) * 1e6
let idd_low = (abs(vdd_low) + abs(ref_low)) * 1e6
let vref_high = abs(ref_high) * 1e6
let vref_low = abs(ref_low) * 1e6
if windows_closed
  echo "idd_phase_low_ua = $&idd_low"
  echo "idd_phase_high_ua = $&idd_high"
  echo "vref_phase_low_ua = $&vref_low"
  echo "vref_phase_high_ua = $&vref_high"
  echo "idd_ua = $&idd_low"
  echo "idd_ua = $&idd_high"
else
  echo "fewer than ten CLK periods in a window before the next PHASE or EN edge"
end
.endc
.end
