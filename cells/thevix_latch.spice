* ramp latch, discharge and steering switches with their drive, clock buffer, test mode
.subckt thevix_latch VDD VSS EN TEST PHASE CMPA CMPB ICHG RAMPA RAMPB CLK TNODE

* test phase decode
* phase a holds the latch reset and loads ramp a, phase b holds it set and loads ramp b
* minimum gates, twice-wide pmos; they change only with TEST and PHASE
xphn_p phase_n PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphn_n phase_n PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtan_pa testa_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtan_pb testa_n phase_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtan_na testa_n TEST testa_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtan_nb testa_mid phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xta_p testa testa_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xta_n testa testa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn_pa testb_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtbn_pb testb_n PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtbn_na testb_n TEST testb_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtbn_nb testb_mid PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb_p testb testb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb_n testb testb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset while disabled or in test phase a
xrst_pa rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrst_pb rst testa_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrst_na rst EN rst_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrst_nb rst_mid testa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set side
* sn is a minimum inverter; qb's three series pmos are six times the nmos width, sized for a
* rise close to its fall
* the test set enters qb only, so phase b holds q high through the latch's own feedback
* each test phase masks the comparator that could move the latch against it, so a fault that lifts the
* loaded ramp past the threshold leaves a static state and not an oscillation
xsn_p sn CMPA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn_n sn CMPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb_pa qb_top CMPA VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqb_pm qb_top testa_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqb_pc qb_mid testb qb_top VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xqb_pb qb q qb_mid VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* series pair as wide as qb's pmos stack allows, twice the single nmos
xqb_na qb CMPA qb_low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb_nm qb_low testa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqb_nb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb_nc qb testb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset side, masked while the set input is high
* with both ramps above threshold the set wins, so one ramp is always discharged
* three pmos in series at six times the single nmos width, and the series nmos at twice and three times it,
* sized for rise and fall close to a minimum inverter's
xq_pa q_top qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xq_pb q_mid rst q_top VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xq_pc q CMPB q_mid VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xq_pd q sn q_mid VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xq_pm q testb_n q_mid VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xq_na q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_nb q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three in series at three times the single nmos width
xq_nc q CMPB q_low VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xq_nd q_low sn q_foot VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xq_nm q_foot testb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* switch drive
* q and qb are both low during a change, so both ramps are held discharged and both steered
* qbn drives sb_n and a nor, so it is a little above minimum (1 um pmos), the nand's series nmos as wide
* as its pmos; sa_n and sb_n are minimum inverters, sa_n taken from the clock buffer's first stage
xqbn_pa qbn qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn_pb qbn EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn_na qbn qb qbn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn_nb qbn_mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_p sa_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa_n sa_n clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb_p sb_n qbn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb_n sb_n qbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* discharge drive, off for the idle ramp in each test phase
* nor gates of a minimum nmos pair and two series pmos at four times its width, into one 1 um gate each
xdisa_pa disa_mid sb_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdisa_pb disa testb disa_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdisa_na disa sb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisa_nb disa testb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisb_pa disb_mid sa_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdisb_pb disb testa disb_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdisb_na disb sa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisb_nb disb testa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp steering from the dac's output
* low-vt and 2/0.35 um: at 7.95 uA the source (ICHG) sits at 0.57 V at ff_hot to 0.84 V at ss_cold,
* which leaves the DAC's output cascode 0.78 V below a 1.62 V supply
xsteer_a RAMPA sa_n ICHG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteer_b RAMPB sb_n ICHG VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge switches, 1 pF to a few mV well inside a half period
xdis_a RAMPA disa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_b RAMPB disb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock buffer, 50 fF load
xclkn_p clk_n q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn_n clk_n q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclk_p CLK clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xclk_n CLK clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* test mode
* the steered ramp charges into the test load, the idle one is pulled to VDD so that its comparator
* output is high, and each comparator is seen at both levels over the two phases
xtest_sw RAMPA testa TNODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtest_swb RAMPB testb TNODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, a static pull on 1 pF
xpull_a RAMPA testb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_b RAMPB testa_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator b's complement, read in phase a; minimum, twice-wide pmos
xcbn_p cmpb_n CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcbn_n cmpb_n CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* test load, the string's segment so the node tracks VREF, 0.01 um longer because Magic's rules
* read the kit generator's 0.5 um segment as a 0.34 um wide resistor
* 57 segments with the two feeds of a phase put the node near 0.30 V, where corners, temperature and
* mismatch spread it evenly inside the checker's window
xload00 TNODE load01 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload01 load01 load02 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload02 load02 load03 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload03 load03 load04 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload04 load04 load05 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload05 load05 load06 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload06 load06 load07 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload07 load07 load08 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload08 load08 load09 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload09 load09 load10 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload10 load10 load11 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload11 load11 load12 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload12 load12 load13 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload13 load13 load14 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload14 load14 load15 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload15 load15 load16 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload16 load16 load17 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload17 load17 load18 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload18 load18 load19 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload19 load19 load20 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload20 load20 load21 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload21 load21 load22 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload22 load22 load23 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload23 load23 load24 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload24 load24 load25 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload25 load25 load26 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload26 load26 load27 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload27 load27 load28 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload28 load28 load29 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload29 load29 load30 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload30 load30 load31 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload31 load31 load32 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload32 load32 load33 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload33 load33 load34 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload34 load34 load35 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload35 load35 load36 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload36 load36 load37 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload37 load37 load38 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload38 load38 load39 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload39 load39 load40 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload40 load40 load41 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload41 load41 load42 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload42 load42 load43 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload43 load43 load44 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload44 load44 load45 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload45 load45 load46 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload46 load46 load47 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload47 load47 load48 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload48 load48 load49 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload49 load49 load50 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload50 load50 load51 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload51 load51 load52 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload52 load52 load53 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload53 load53 load54 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload54 load54 load55 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload55 load55 load56 VSS sky130_fd_pr__res_high_po w=0.35 l=0.51
xload56 load56 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=0.51

* outputs that are low when fault-free in each phase, fed into the test node through about 134 kohm
* each, so that a lost feed lifts the node about 0.11 V, past the spread of the fault-free node
* drawn as four 33.5 um strips, whose six further heads add about 2% in the extraction
xfeed_rc CLK feed_c VSS sky130_fd_pr__res_high_po w=0.35 l=134
xfeed_re cmpb_n feed_e VSS sky130_fd_pr__res_high_po w=0.35 l=134
xfeed_sc feed_c testa TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_se feed_e testa TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_rd clk_n feed_d VSS sky130_fd_pr__res_high_po w=0.35 l=134
xfeed_rf sn feed_f VSS sky130_fd_pr__res_high_po w=0.35 l=134
xfeed_sd feed_d testb TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_sf feed_f testb TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the loaded ramp's own comparator can only sink from the test node, about 40 kohm to VSS while it is high;
* a feed from its output would close a loop through the ramp and hold the node above the threshold
xfeed_sa feed_a testa TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_ra feed_a sink_a VSS sky130_fd_pr__res_high_po w=0.35 l=34
xsink_a sink_a CMPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_sb feed_b testb TNODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfeed_rb feed_b sink_b VSS sky130_fd_pr__res_high_po w=0.35 l=34
xsink_b sink_b CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* test holds, on only while TEST is high
* each pulls its logic node toward the line that sits at the node's other level in both test phases (VDD for
* the discharge gates, low in both), so a node left on a 10 Mohm open takes the wrong level
* low-vt 0.42/8 um: about 9 uA at tt, far below a minimum gate's drive, and a high level passed to about 1.06 V
* (0.86 V at ss_cold), which the discharge gates need to show their pull-down opens; a standard nmos passes
* 0.1 V less and misses them
xhold_phase_n phase_n TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_testa_n testa_n TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_testa testa TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_testb_n testb_n TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_testb testb TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_rst rst TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_qb qb TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_q q TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_disa disa TEST VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_disb disb TEST VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_qbn qbn TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_clk CLK TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/20 um, about 3.8 uA at tt, on the steering gates and the two outputs fed in phase b: with 8 um there the
* idle steering gate sat 26 mV lower at ff_hot, its switch leaked 0.2 uA more into the loaded ramp, the fed lows
* rose, and the test node rose about 12 mV
xhold_sn sn TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_sa_n sa_n TEST phase_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_sb_n sb_n TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_clk_n clk_n TEST PHASE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends thevix_latch
