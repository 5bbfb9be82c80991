thevix core alone at the code-32 charging current and threshold

vsupply vdd 0 {vdd}
vground vss 0 0
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_drive en 500
vtest test_drive 0 0
rtest test_drive test 500
vphase phase_drive 0 0
rphase phase_drive phase 500

* comparator bias, the converter's PB diode at its typical current
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 4.5u

* threshold at its typical level, behind the ladder's 25 kohm and its decoupling
* 0.4665 V and 7.75 uA are VTH and the DAC's code-32 current at tt, from a scratch copy of the trim
* bench's DAC sweep with VTH written out (doc/failures.rst, Ramp capacitors on the re-drawn core)
vth_source vth_drive 0 0.4665
rth_source vth_drive vth 25k
xcvth vth vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* charging current from the DAC's cascoded output
ichg vdd ichg 7.75u

xdut vdd vss en test phase pb vth ichg rampa rampb clk tnode thevix_core
cclk clk vss 50f

.options trtol=1 klu

.control
set num_threads=1
save v(rampa) v(rampb) v(vth) v(clk)
tran 0.05n 3u

* loop delay: from one ramp crossing the threshold to the other ramp's start, which is taken back
* to 0 V along the line through its 20 mV and 60 mV points
meas tran cross_a when v(rampa)=v(vth) rise=1 td=1.5u
meas tran low_b when v(rampb)=0.02 rise=1 from=$&cross_a
meas tran high_b when v(rampb)=0.06 rise=1 from=$&cross_a
meas tran cross_b when v(rampb)=v(vth) rise=1 td=1.5u
meas tran low_a when v(rampa)=0.02 rise=1 from=$&cross_b
meas tran high_a when v(rampa)=0.06 rise=1 from=$&cross_b
let delay_a_ns = (low_b - 0.5 * (high_b - low_b) - cross_a) * 1e9
let delay_b_ns = (low_a - 0.5 * (high_a - low_a) - cross_b) * 1e9
echo "delay_a_ns = $&delay_a_ns"
echo "delay_b_ns = $&delay_b_ns"
let delay_ns = delay_a_ns
if delay_b_ns > delay_a_ns
  let delay_ns = delay_b_ns
end
echo "delay_ns = $&delay_ns"

* clock edge after each crossing
meas tran edge_a when v(clk)=0.9 cross=1 from=$&cross_a
meas tran edge_b when v(clk)=0.9 cross=1 from=$&cross_b
let clock_a_ns = (edge_a - cross_a) * 1e9
let clock_b_ns = (edge_b - cross_b) * 1e9
echo "clock_a_ns = $&clock_a_ns"
echo "clock_b_ns = $&clock_b_ns"

meas tran first when v(clk)=0.9 rise=1 td=1.5u
meas tran last when v(clk)=0.9 rise=7 td=1.5u
let half_period_ns = (last - first) / 12 * 1e9
echo "half_period_ns = $&half_period_ns"
.endc
.end
