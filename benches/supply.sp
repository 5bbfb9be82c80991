thevix supply current at code 63, checker off
.include cells/thevix_analog.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vref_source vref_drive 0 dc 1.0
rref_source vref_drive vref 1k
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_drive en 500
vtest test 0 0
vphase phase 0 0
vchk chk 0 0
vcode code_drive 0 {vdd}
rcode code_drive code 500
xdut vdd vss vref en test phase chk code code code code code code flag clk thevix_analog
cclk clk vss 50f

* half supply for the edge level, outside the measured supply
emid mid 0 vdd 0 0.5

.options trtol=1

.control
set num_threads=1
tran 1n 5.5u
meas tran tfirst when v(clk)=v(mid) rise=1 td=3u
meas tran tlast when v(clk)=v(mid) rise=11 td=3u
meas tran iavg avg i(vsupply) from=$&tfirst to=$&tlast
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
