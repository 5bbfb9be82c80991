* v-to-i converter, bias lines and ramp threshold
.subckt thevix_vtoi VDD VSS VREF EN PD PC PB VTH

* enable inverter
* minimum, twice-wide pmos; it drives thirteen switch gates and changes only with EN
xenp en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* op-amp bias, fed through a resistor so it has no zero-current state
* four 200 kohm segments, about 1.4 uA into the bias diode at tt
xbias_switch bias_top en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbias1 bias_top bias_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrbias2 bias_1 bias_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrbias3 bias_2 bias_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrbias4 bias_3 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=200
* short, so the bias line charges fast after enable
xbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xbias_off nbias en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage
* 1:1 with the bias diode
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* long, so gm1 and the miller cap stay small
xin_ref mirror VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_fb stage1 string_top tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-vt so the pair keeps its drain headroom at ss_cold
xload_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload stage1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* header opens while parked, so the second stage does not fight the replica
xstage2_on stage2_source en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current density of the loads and the string, so one replica parks both gates
xstage2 pg stage1 stage2_source VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink2 pg nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=4 ad=0.435 as=0.6525 pd=2.66 ps=3.99
* 3.2 pF, and a nulling resistor of 1.2 to 1.3 times 1/gm2 (56 and 45 kohm at tt), which puts the zero in
* the left half plane
xcc pg miller sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrz miller stage1 VSS sky130_fd_pr__res_high_po w=0.35 l=55

* string
* low-vt keeps pg above the sink's saturation at ss_cold; a high vov keeps the string stage's gain low
* two copy fingers, 72 um2 at W/L 2; the pair adds 0.6% sigma to the charging current at tt
xstring string_drain pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
* switch at the top, so the string top rests at VSS while the gate is parked
* low-vt, its source sits near 1 V; 1 um long, as 0.35 um leaked 0.85 uA at ff_hot with EN low
xstring_on string_top en_n string_drain VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xstring_hold string_top en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 42 minimum-length segments, heads about half of each
xrs1 string_top s1 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs2 s1 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs3 s2 s3 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs4 s3 s4 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs5 s4 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs6 s5 s6 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs7 s6 s7 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs8 s7 s8 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs9 s8 s9 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs10 s9 s10 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs11 s10 s11 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs12 s11 s12 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs13 s12 s13 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs14 s13 s14 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs15 s14 s15 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs16 s15 s16 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs17 s16 s17 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs18 s17 s18 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs19 s18 s19 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs20 s19 s20 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs21 s20 s21 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs22 s21 s22 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs23 s22 s23 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs24 s23 s24 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs25 s24 s25 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs26 s25 s26 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs27 s26 s27 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs28 s27 s28 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs29 s28 s29 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs30 s29 s30 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs31 s30 s31 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs32 s31 s32 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs33 s32 s33 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs34 s33 s34 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs35 s34 s35 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs36 s35 s36 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs37 s36 s37 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs38 s37 s38 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs39 s38 s39 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs40 s39 s40 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs41 s40 s41 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrs42 s41 s42 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
* one generic share, 4 % of the string, for +285 ppm/K overall
xrgen s42 string_bottom sky130_fd_pr__res_generic_po w=0.4 l=20
* wide, under 0.1 % of the string
xstring_foot string_bottom EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74

* half-current copy
* one finger of the string device
xcopy copy_drain pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the string switch at half width, so the two drains sit within 70 mV; open while EN is low
xcopy_on copy en_n copy_drain VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror, cascode gates on copy
* the resistor sets the mains' drain near 0.2 V, so PB still has headroom at ss_cold
xrc copy nmain VSS sky130_fd_pr__res_high_po w=0.35 l=31
* 7.7 uA in and to PD
* 96 um2 at W/L 2.7 (gm/I 12 /V at tt); the pair adds 0.62% sigma to the charging current at tt
xmain_in nfold_in nmain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xcasc_in nmain copy nfold_in VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
xmain_pd nfold_pd nmain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xcasc_pd PD copy nfold_pd VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
* 5 uA
xmain_pb nfold_pb nmain VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=6 nf=4 ad=1.508 as=2.262 pd=6.36 ps=9.54
xcasc_pb PB copy nfold_pb VSS sky130_fd_pr__nfet_01v8 w=5.2 l=2 nf=4 ad=0.754 as=1.131 pd=3.76 ps=5.64
* 1.5 uA
xmain_pc nfold_pc nmain VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=6 ad=0.928 as=0.928 pd=6.98 ps=6.98
xcasc_pc PC copy nfold_pc VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmirror_off nmain en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopy_off copy en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator bias diode
* four units make each comparator tail
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_off PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dac cascode gate
* the resistor drop tracks the string, 0.35 to 0.42 V over the corners, and keeps the dac mirror saturated
xrpc VDD pc_source VSS sky130_fd_pr__res_high_po w=0.35 l=250
xpc PC PC pc_source VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* parking replicas, used while EN is low
* pg and stage1 rest about 60 mV below pg's level at code 32 and tt, PD about 55 mV below its own
* 0.2 uA at tt; parks pg within 13 mV of a 0.42/2 um replica at twelve times the current
xpark_gate park_gate park_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3.6 Mohm
xrpark_gate1 park_gate park_gate_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_gate2 park_gate_r1 park_gate_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_gate3 park_gate_r2 park_gate_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_gate4 park_gate_r3 park_gate_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_gate5 park_gate_r4 park_gate_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_gate6 park_gate_r5 park_gate_foot VSS sky130_fd_pr__res_high_po w=0.35 l=600
xpark_gate_on park_gate_foot en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_pgn pg en_n park_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_pgp pg EN park_gate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_s1n stage1 en_n park_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_s1p stage1 EN park_gate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three dac units at 58 nA each (tt), 1.8 times the diode side's density at code 32
xpark_pd park_pd park_pd VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=8 nf=3 ad=0.2436 as=0.2436 pd=2 ps=2
* 4.2 Mohm
xrpark_pd1 park_pd park_pd_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd2 park_pd_r1 park_pd_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd3 park_pd_r2 park_pd_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd4 park_pd_r3 park_pd_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd5 park_pd_r4 park_pd_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd6 park_pd_r5 park_pd_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrpark_pd7 park_pd_r6 park_pd_foot VSS sky130_fd_pr__res_high_po w=0.35 l=600
xpark_pd_on park_pd_foot en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_pdn PD en_n park_pd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_pdp PD EN park_pd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold ladder
* upper leg res_generic_po, k = 0.47
xrup1 VREF up1 sky130_fd_pr__res_generic_po w=0.4 l=94
xrup2 up1 up2 sky130_fd_pr__res_generic_po w=0.4 l=94
xrup3 up2 up3 sky130_fd_pr__res_generic_po w=0.4 l=94
xrup4 up3 VTH sky130_fd_pr__res_generic_po w=0.4 l=94
* 32 minimum segments, heads about half, so VTH moves by about -320 ppm/K and the charging current over
* VTH rises by 0.6% from -40 to 27 C and by 0.1% more to 85 C (tt)
xrlo1 VTH lo1 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo2 lo1 lo2 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo3 lo2 lo3 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo4 lo3 lo4 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo5 lo4 lo5 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo6 lo5 lo6 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo7 lo6 lo7 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo8 lo7 lo8 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo9 lo8 lo9 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo10 lo9 lo10 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo11 lo10 lo11 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo12 lo11 lo12 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo13 lo12 lo13 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo14 lo13 lo14 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo15 lo14 lo15 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo16 lo15 lo16 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo17 lo16 lo17 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo18 lo17 lo18 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo19 lo18 lo19 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo20 lo19 lo20 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo21 lo20 lo21 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo22 lo21 lo22 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo23 lo22 lo23 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo24 lo23 lo24 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo25 lo24 lo25 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo26 lo25 lo26 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo27 lo26 lo27 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo28 lo27 lo28 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo29 lo28 lo29 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo30 lo29 lo30 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo31 lo30 lo31 VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xrlo32 lo31 ladder_foot VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
* wide, a small share of the lower leg
xladder_foot ladder_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* about 0.8 pF against comparator kickback
xcvth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire
cpg pg VSS 10f
cstring string_top VSS 10f
.ends thevix_vtoi
