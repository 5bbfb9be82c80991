* ramp comparator
.subckt thevix_comparator VDD VSS EN INP INN PB OUT

* tail, four units of the pb diode
xtail tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=10.32 ps=15.48

* input pair
* low-vt so the pair still conducts with the ramp at 0 V; two 2 um halves each, drawn common-centroid
xinp mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinn first INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* nmos mirror load, small so the first node swings fast
* low-vt, so the diode stays below the pair's drain limit with a 0.3 V input at 85 C; with standard
* devices the pair fell into triode there and a low ramp could read as high
xdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain stage
* same device as the load at half the tail current, so it trips where the pair balances
xgain second first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsource second PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* output inverter
* a little above minimum (1 um pmos); it drives the latch inputs and, in test mode, a 400 kohm feed
xoutp OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output held low while disabled
* pb sits at VDD when EN is low, which stops the tail and the gain-stage source
xhold second EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends thevix_comparator
