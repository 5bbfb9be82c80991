* self-test window checker

.subckt thevix_checker VDD VSS VREF CHK_EN PB TNODE FLAG

* enable inverter
* minimum, twice-wide pmos; it drives only the header, the pass gate and the output gate
xenp chk_en_n CHK_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn chk_en_n CHK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply header
* wide, about 14 mV of drop with the checker on at tt, ss_cold and ff_hot
xheader vddc chk_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* node pass gate
* minimum, it carries no dc current
xpassn sense CHK_EN TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp sense chk_en_n TNODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
csense sense VSS 10f

* tap ladder, vl = 0.259 and vh = 0.371 of VREF
* w=0.5 bodies about 40 um long keep the head share near 2% in every leg, so the ratios hold over temperature
xrtop1 VREF top1 VSS sky130_fd_pr__res_high_po w=0.5 l=38.25
xrtop2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.5 l=38.25
xrtop3 top2 vh VSS sky130_fd_pr__res_high_po w=0.5 l=38.25
xrmid vh vl VSS sky130_fd_pr__res_high_po w=0.5 l=19.9
xrbot vl foot VSS sky130_fd_pr__res_high_po w=0.5 l=46.83
* full supply on the gate, about 200 ohm at ss_cold
xfoot foot CHK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvh vh VSS 5f
cvl vl VSS 5f

* low comparator, pass_low high when sense > vl
* the pass outputs are driven high by PB-fed sources, so a lost bias reads as a fail
* one pb unit, 5 uA
xltail ltail PB vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-vt pair for the 0.3 V common mode, 32 um2 each against offset
xlinp ldiode vl ltail vddc sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xlinn lout sense ltail vddc sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* long, against offset
xlload ldiode ldiode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlmirr lout ldiode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the load at twice its current, no systematic offset
xlgain pass_low lout VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlsrc pass_low PB vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 470 kohm, pulls the output low when the source has no bias; the 5 uA source holds it high
xlfail pass_low VSS VSS sky130_fd_pr__res_high_po w=0.35 l=470

* high comparator, pass_high high when sense < vh
* sized as the low comparator, for the same offset and fail-safe pull-down
xhtail htail PB vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhinp hdiode sense htail vddc sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xhinn hout vh htail vddc sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xhload hdiode hdiode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhmirr hout hdiode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhgain pass_high hout VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhsrc pass_high PB vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhfail pass_high VSS VSS sky130_fd_pr__res_high_po w=0.35 l=470

* flag unless both pass, and never while off
* FLAG = not (chk_en_n or (pass_low and pass_high)), run from VDD so it stays low whatever the
* floating vddc does; wider than the inner gates, as FLAG leaves the macro
xoutp1 out_mid chk_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp2 FLAG pass_low out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp3 FLAG pass_high out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn1 FLAG chk_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn2 FLAG pass_low out_low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn3 out_low pass_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends thevix_checker
