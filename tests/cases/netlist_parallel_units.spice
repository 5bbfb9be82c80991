* three alike units in parallel, one of another length, one on other nets
.subckt units vdd out bias
xu0 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xu1 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xu2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xlong out bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16
xother bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
.ends
