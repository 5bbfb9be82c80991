* ramp core: ramp capacitors, comparators, latch, switches and test load
.subckt thevix_core VDD VSS EN TEST PHASE PB VTH ICHG RAMPA RAMPB CLK TNODE

* ramp capacitors, about 0.96 pF each, bottom plate on VSS
* sized on the extracted core so that codes 0 and 63 reach equally far past 8 MHz at ss_cold and ff_hot
xcap_a RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05
xcap_b RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05

* comparators
xcmp_a VDD VSS EN RAMPA VTH PB cmpa thevix_comparator
xcmp_b VDD VSS EN RAMPB VTH PB cmpb thevix_comparator

* latch, switches, test mode
xlatch VDD VSS EN TEST PHASE cmpa cmpb ICHG RAMPA RAMPB CLK TNODE thevix_latch
.ends thevix_core
