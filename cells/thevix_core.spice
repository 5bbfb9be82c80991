* ramp core: ramp capacitors, comparators, latch and switches
.subckt thevix_core VDD VSS EN TEST PHASE PB VTH RAMPA RAMPB SA_N SB_N CLK TNODE

* ramp capacitors, about 1.0 pF each, bottom plate on VSS
* sized so that codes 0 and 63 reach equally far past 8 MHz at ss_cold and ff_hot
xcap_a RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcap_b RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

* comparators
xcmp_a VDD VSS EN RAMPA VTH PB cmpa thevix_comparator
xcmp_b VDD VSS EN RAMPB VTH PB cmpb thevix_comparator

* latch, switches, test mode
xlatch VDD VSS EN TEST PHASE cmpa cmpb RAMPA RAMPB SA_N SB_N CLK TNODE thevix_latch

* wire
cramp_a RAMPA VSS 20f
cramp_b RAMPB VSS 20f
cvth VTH VSS 10f
ccmp_a cmpa VSS 2f
ccmp_b cmpb VSS 2f
ctnode TNODE VSS 10f
.ends thevix_core
