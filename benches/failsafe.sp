thevix self-test checker with its comparator bias lost

vsupply vdd 0 {vdd}
vground vss 0 0
vref_source vref_drive 0 dc 1.0
rref_source vref_drive vref 1k

* self-test entry: enable, test and checker together, phase a
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_drive en 500
vtest test_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rtest test_drive test 500
vchk chk_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rchk chk_drive chk 500
vphase phase_drive 0 0
rphase phase_drive phase 500

* code 32
vcode low_drive 0 0
rcode low_drive code_low 500
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 500

* the blocks of thevix_analog, with PB brought out
xvtoi vdd vss vref en pd pc pb vth thevix_vtoi
xbuf0 code_low vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf5 code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xdac vdd vss en pd pc d0 d0 d0 d0 d0 d5 ichg thevix_dac
xcore vdd vss en test phase pb vth ichg rampa rampb clk tnode thevix_core
xchecker vdd vss vref chk pb tnode flag thevix_checker
cpd pd vss 20f
cvth vth vss 10f
cpb pb vss 20f
cpc pc vss 20f
cclk clk vss 50f
cflag flag vss 10f

* a comparator tail's gate-source short, which takes PB to VDD
rlost pb vdd 1e12

* EN held low, the tester's read that the checker can raise FLAG
ren_off en vss 1e12

* half supply for the flag level, outside the measured supply
emid mid 0 vdd 0 0.5

.control
set num_threads=1
save v(flag) v(mid) v(tnode) v(pb)
tran 10n 10u
meas tran flag_end find v(flag) at=10u
meas tran mid_end find v(mid) at=10u
meas tran tnode_v find v(tnode) at=10u
let flag_intact = flag_end gt mid_end
echo "flag_intact = $&flag_intact"
echo "tnode_intact_v = $&tnode_v"
alter rlost = 10
tran 10n 10u
meas tran flag_lost find v(flag) at=10u
meas tran pb_lost find v(pb) at=10u
meas tran mid_lost find v(mid) at=10u
let flag_lost_bias = flag_lost gt mid_lost
let pb_lost_v = pb_lost
echo "flag_lost_bias = $&flag_lost_bias"
echo "pb_lost_v = $&pb_lost_v"
alter rlost = 1e12
alter ren_off = 1
tran 10n 10u
meas tran flag_off find v(flag) at=10u
meas tran mid_off find v(mid) at=10u
let flag_enable_low = flag_off gt mid_off
echo "flag_enable_low = $&flag_enable_low"
.endc
.end
