thevix self-test, both test phases with the checker on, fault-free circuit
.include cells/thevix_analog.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vref_source vref_drive 0 dc 1.0
rref_source vref_drive vref 1k

* enable, test and checker together
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_drive en 500
vtest test_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rtest test_drive test 500
vchk chk_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rchk chk_drive chk 500

* phase a, then phase b from 2 us
vphase phase_drive 0 pwl(0 0 2u 0 2.0002u {vdd})
rphase phase_drive phase 500

* code 32
vcode0 code0_drive 0 0
rcode0 code0_drive code0 500
vcode1 code1_drive 0 0
rcode1 code1_drive code1 500
vcode2 code2_drive 0 0
rcode2 code2_drive code2 500
vcode3 code3_drive 0 0
rcode3 code3_drive code3 500
vcode4 code4_drive 0 0
rcode4 code4_drive code4 500
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 500

xdut vdd vss vref en test phase chk code0 code1 code2 code3 code4 code5 flag clk thevix_analog
cflag flag vss 10f
cclk clk vss 50f

* half supply for the flag level, outside the measured supply
emid mid 0 vdd 0 0.5

.control
set num_threads=1
save v(flag) v(mid) v(xdut.tnode) v(xdut.xchecker.vl) v(xdut.xchecker.vh)
* the run ends past the last read, which a measure cannot take at the run's own end
tran 20n 4.02u
meas tran flag_a find v(flag) at=2u
meas tran flag_b find v(flag) at=4u
meas tran mid_end find v(mid) at=4u
meas tran tnode_a find v(xdut.tnode) at=2u
meas tran tnode_a_early find v(xdut.tnode) at=1.5u
meas tran tnode_b find v(xdut.tnode) at=4u
meas tran tnode_b_early find v(xdut.tnode) at=3.5u
let flag = (flag_a gt mid_end) + (flag_b gt mid_end)
let tnode_settle_mv = max(abs(tnode_a - tnode_a_early), abs(tnode_b - tnode_b_early))*1000
echo "flag = $&flag"
echo "tnode_a_v = $&tnode_a"
echo "tnode_b_v = $&tnode_b"
echo "tnode_settle_mv = $&tnode_settle_mv"

* distance of the node from the nearer tap in either phase, negative outside the window
meas tran vl_a find v(xdut.xchecker.vl) at=2u
meas tran vh_a find v(xdut.xchecker.vh) at=2u
meas tran vl_b find v(xdut.xchecker.vl) at=4u
meas tran vh_b find v(xdut.xchecker.vh) at=4u
let clearance = tnode_a - vl_a
if vh_a - tnode_a lt clearance
  let clearance = vh_a - tnode_a
end
if tnode_b - vl_b lt clearance
  let clearance = tnode_b - vl_b
end
if vh_b - tnode_b lt clearance
  let clearance = vh_b - tnode_b
end
let tap_clearance_mv = clearance * 1000
echo "vl_v = $&vl_b"
echo "vh_v = $&vh_b"
echo "tap_clearance_mv = $&tap_clearance_mv"
.endc
.end
