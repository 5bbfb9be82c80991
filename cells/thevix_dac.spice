* 6-bit ratio trim dac
.subckt thevix_dac VDD VSS EN PD PC D0 D1 D2 D3 D4 D5 OUT n_out=210 n_ref=210
.param unit_w=0.42 unit_l=8

* code complements
* minimum, twice-wide pmos; each drives one steering gate
xinvp0 d0_n D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 d0_n D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 d1_n D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 d1_n D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 d2_n D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 d2_n D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 d3_n D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 d3_n D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 d4_n D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 d4_n D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp5 d5_n D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn5 d5_n D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed parts and binary groups, all copies of one unit
* long units for matching; l=8 leaves PD above 0.45 V at ss_cold
* m= copies of the unit, because the kit scales a corner's threshold shift by the instance's total width,
* so only unit-wide copies track each other; mult= scales the mismatch draw to the whole area
xfixed_out out_common PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult={n_out} m={n_out} ad={(n_out+1)/(2*n_out)*unit_w*0.29} as={(n_out+1)/(2*n_out)*unit_w*0.29} pd={(n_out+1)/(2*n_out)*(unit_w+0.58)} ps={(n_out+1)/(2*n_out)*(unit_w+0.58)}
xfixed_ref ref_common PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult={n_ref} m={n_ref} ad={(n_ref+1)/(2*n_ref)*unit_w*0.29} as={(n_ref+1)/(2*n_ref)*unit_w*0.29} pd={(n_ref+1)/(2*n_ref)*(unit_w+0.58)} ps={(n_ref+1)/(2*n_ref)*(unit_w+0.58)}

* binary groups, 2^k units in group k
xgroup0 group0 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=1 m=1 ad={2/2*unit_w*0.29} as={2/2*unit_w*0.29} pd={2/2*(unit_w+0.58)} ps={2/2*(unit_w+0.58)}
xgroup1 group1 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=2 m=2 ad={3/4*unit_w*0.29} as={3/4*unit_w*0.29} pd={3/4*(unit_w+0.58)} ps={3/4*(unit_w+0.58)}
xgroup2 group2 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=4 m=4 ad={5/8*unit_w*0.29} as={5/8*unit_w*0.29} pd={5/8*(unit_w+0.58)} ps={5/8*(unit_w+0.58)}
xgroup3 group3 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=8 m=8 ad={9/16*unit_w*0.29} as={9/16*unit_w*0.29} pd={9/16*(unit_w+0.58)} ps={9/16*(unit_w+0.58)}
xgroup4 group4 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=16 m=16 ad={17/32*unit_w*0.29} as={17/32*unit_w*0.29} pd={17/32*(unit_w+0.58)} ps={17/32*(unit_w+0.58)}
xgroup5 group5 PD VDD VDD sky130_fd_pr__pfet_01v8 w={unit_w} l={unit_l} mult=32 m=32 ad={33/64*unit_w*0.29} as={33/64*unit_w*0.29} pd={33/64*(unit_w+0.58)} ps={33/64*(unit_w+0.58)}

* group steering, to the output when the bit is high
* minimum for the four small groups, which carry at most 8 units
xto_out0 out_common d0_n group0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_ref0 ref_common D0 group0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_out1 out_common d1_n group1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_ref1 ref_common D1 group1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_out2 out_common d2_n group2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_ref2 ref_common D2 group2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_out3 out_common d3_n group3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xto_ref3 ref_common D3 group3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wider for the two large groups
xto_out4 out_common d4_n group4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_ref4 ref_common D4 group4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_out5 out_common d5_n group5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_ref5 ref_common D5 group5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, diode side closed through its cascode
* pc diode's current density
xcasc_ref PD PC ref_common VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
xcasc_out OUT PC out_common VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
xpc_off PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
cpd PD VSS 20f
cout OUT VSS 5f
.ends thevix_dac
