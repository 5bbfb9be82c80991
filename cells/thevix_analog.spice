* analog part of the macro, without the trim logic
.subckt thevix_analog VDD VSS VREF EN TEST PHASE CHK_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 FLAG CLK

* bias and threshold
xvtoi VDD VSS VREF EN pd pc pb vth thevix_vtoi

* code buffers, kit cells so the DAC sees real logic edges
xbuf0 CODE0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2
xbuf1 CODE1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_2
xbuf2 CODE2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_2
xbuf3 CODE3 VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_2
xbuf4 CODE4 VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_2
xbuf5 CODE5 VSS VSS VDD VDD d5 sky130_fd_sc_hd__buf_2

* trim dac and ramp core
xdac VDD VSS EN pd pc d0 d1 d2 d3 d4 d5 ichg thevix_dac
xcore VDD VSS EN TEST PHASE pb vth ichg rampa rampb CLK tnode thevix_core

* self-test checker
xchecker VDD VSS VREF CHK_EN pb tnode FLAG thevix_checker

* wire
cpd pd VSS 20f
cvth vth VSS 10f
cpb pb VSS 20f
cpc pc VSS 20f
.ends thevix_analog
