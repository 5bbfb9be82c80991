* ramp comparator
.subckt thevix_comparator VDD VSS EN INP INN PB OUT

* tail, four units of the pb diode
xtail tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=10.32 ps=15.48

* input pair
* low-vt, because a pfet_01v8 pair needs its tail at 1.57 V with the inputs at VTH at ss, -40 C, 1.62 V
* six 2 um fingers a side, 6 um2 or 4.5 mV of threshold sigma each, drawn ABBAABBAABBA
* l=0.5, because at l=0.35 the tail sits 0.1 V lower, nearer the mirror's diode, and l=1 was 0.8 ns slower
xinp mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xinn first INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* nmos mirror load
* 0.84 um square, 6.5 mV of threshold sigma each; at this overdrive its gm is 0.54 of the pair's, so it
* adds a little less input offset than the pair. Low-vt, because the kit multiplies nfet_01v8's mismatch
* by 1.45 at this size, so it would match about as well with less overdrive in the same diode voltage
xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmirror first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gain stage
* same device as the load at half the tail current, so it trips where the pair balances
xgain second first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsource second PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* output inverter
* a little above minimum (1 um pmos); it drives the latch inputs and, in test mode, a sink switch's gate
xoutp OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output held low while disabled
* pb sits at VDD when EN is low, which stops the tail and the gain-stage source
xhold second EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends thevix_comparator
