proc thevix_latch {} {
    load thevix_latch -silent
    box values 0 0 0 0

    set width 94.0
    set logic_tracks 21
    # the device order was chosen by hand, in loop order, and the logic channel's tracks and columns were
    # worked out once from that order by a one-off script that is not kept, so these tables are the source;
    # the bank below the rows is placed and routed here
    # name model w l row x left gate right
    set devices {
        xphn_n nfet_01v8 0.42 0.15 n 2.8 VSS PHASE phase_n
        xtan_nb nfet_01v8 0.84 0.15 n 4.9 VSS phase_n testa_mid
        xtan_na nfet_01v8 0.84 0.15 n 7.0 testa_mid TEST testa_n
        xta_n nfet_01v8 0.42 0.15 n 9.1 VSS testa_n testa
        xtbn_nb nfet_01v8 0.84 0.15 n 11.2 VSS PHASE testb_mid
        xtbn_na nfet_01v8 0.84 0.15 n 13.3 testb_mid TEST testb_n
        xdis_a nfet_01v8 1.0 0.15 n 15.4 RAMPA disa VSS
        xdisa_nb nfet_01v8 0.42 0.15 n 17.5 VSS testb disa
        xdisa_na nfet_01v8 0.42 0.15 n 19.6 disa sb_n VSS
        xsb_n nfet_01v8 0.42 0.15 n 21.7 sb_n qbn VSS
        xqbn_na nfet_01v8 1.0 0.15 n 23.8 qbn qb qbn_mid
        xqbn_nb nfet_01v8 1.0 0.15 n 25.9 qbn_mid EN VSS
        xqb_nm nfet_01v8 0.84 0.15 n 28.0 VSS testa_n qb_low
        xqb_na nfet_01v8 0.84 0.15 n 30.1 qb_low CMPA qb
        xqb_nc nfet_01v8 0.42 0.15 n 32.2 qb testb VSS
        xqb_nb nfet_01v8 0.42 0.15 n 34.3 VSS q qb
        xq_na nfet_01v8 0.42 0.15 n 36.4 VSS qb q
        xsink_a nfet_01v8 0.42 0.15 n 38.5 VSS CMPA sink_a
        xsn_n nfet_01v8 0.42 0.15 n 40.6 VSS CMPA sn
        xq_nc nfet_01v8 1.26 0.15 n 42.7 q CMPB q_low
        xq_nd nfet_01v8 1.26 0.15 n 44.8 q_low sn q_foot
        xq_nm nfet_01v8 1.26 0.15 n 46.9 q_foot testb_n VSS
        xq_nb nfet_01v8 0.42 0.15 n 49.0 q rst VSS
        xclkn_n nfet_01v8 0.5 0.15 n 51.1 VSS q clk_n
        xclk_n_0 nfet_01v8 1.0 0.15 n 53.2 VSS clk_n CLK
        xclk_n_1 nfet_01v8 1.0 0.15 n 55.3 CLK clk_n VSS
        xsa_n nfet_01v8 0.42 0.15 n 57.4 VSS clk_n sa_n
        xdisb_na nfet_01v8 0.42 0.15 n 59.5 VSS sa_n disb
        xdisb_nb nfet_01v8 0.42 0.15 n 61.6 VSS testa disb
        xdis_b nfet_01v8 1.0 0.15 n 63.7 VSS disb RAMPB
        xcbn_n nfet_01v8 0.42 0.15 n 65.8 VSS CMPB cmpb_n
        xsink_b nfet_01v8 0.42 0.15 n 67.9 VSS CMPB sink_b
        xtb_n nfet_01v8 0.42 0.15 n 70.0 VSS testb_n testb
        xrst_nb nfet_01v8 0.84 0.15 n 72.1 VSS testa_n rst_mid
        xrst_na nfet_01v8 0.84 0.15 n 74.2 rst_mid EN rst
        xtest_sw nfet_01v8 1.0 0.15 n 76.3 RAMPA testa TNODE
        xfeed_sa nfet_01v8 0.42 0.15 n 78.4 TNODE testa feed_a
        xfeed_sc nfet_01v8 0.42 0.15 n 80.5 TNODE testa feed_c
        xfeed_se nfet_01v8 0.42 0.15 n 82.6 TNODE testa feed_e
        xfeed_sd nfet_01v8 0.42 0.15 n 84.7 TNODE testb feed_d
        xfeed_sf nfet_01v8 0.42 0.15 n 86.8 TNODE testb feed_f
        xfeed_sb nfet_01v8 0.42 0.15 n 88.9 TNODE testb feed_b
        xtest_swb nfet_01v8 1.0 0.15 n 91.0 TNODE testb RAMPB
        xphn_p pfet_01v8 0.84 0.15 p 3.15 VDD PHASE phase_n
        xtan_pb pfet_01v8 0.84 0.15 p 5.25 VDD phase_n testa_n
        xtan_pa pfet_01v8 0.84 0.15 p 7.35 testa_n TEST VDD
        xta_p pfet_01v8 0.84 0.15 p 9.45 VDD testa_n testa
        xtbn_pb pfet_01v8 0.84 0.15 p 11.55 VDD PHASE testb_n
        xtbn_pa pfet_01v8 0.84 0.15 p 13.65 testb_n TEST VDD
        xdisa_pb pfet_01v8 1.68 0.15 p 15.75 disa testb disa_mid
        xdisa_pa pfet_01v8 1.68 0.15 p 17.85 disa_mid sb_n VDD
        xsteer_b pfet_01v8_lvt 2.0 0.35 p 19.95 RAMPB sb_n ICHG
        xsb_p pfet_01v8 0.84 0.15 p 22.05 sb_n qbn VDD
        xqbn_pa pfet_01v8 1.0 0.15 p 24.15 VDD qb qbn
        xqbn_pb pfet_01v8 1.0 0.15 p 26.25 qbn EN VDD
        xqb_pm pfet_01v8 2.52 0.15 p 28.35 VDD testa_n qb_top
        xqb_pa pfet_01v8 2.52 0.15 p 30.45 qb_top CMPA VDD
        xqb_pc pfet_01v8 2.52 0.15 p 32.55 qb_top testb qb_mid
        xqb_pb pfet_01v8 2.52 0.15 p 34.65 qb_mid q qb
        xq_pa pfet_01v8 2.52 0.15 p 36.75 VDD qb q_top
        xq_pb pfet_01v8 2.52 0.15 p 38.85 q_top rst q_mid
        xsn_p pfet_01v8 0.84 0.15 p 40.95 VDD CMPA sn
        xq_pd pfet_01v8 2.52 0.15 p 43.05 q_mid sn q
        xq_pc pfet_01v8 2.52 0.15 p 45.15 q CMPB q_mid
        xq_pm pfet_01v8 2.52 0.15 p 47.25 q_mid testb_n q
        xclkn_p pfet_01v8 1.0 0.15 p 51.45 VDD q clk_n
        xclk_p_0 pfet_01v8 2.0 0.15 p 53.55 VDD clk_n CLK
        xclk_p_1 pfet_01v8 2.0 0.15 p 55.65 CLK clk_n VDD
        xsa_p pfet_01v8 0.84 0.15 p 57.75 VDD clk_n sa_n
        xsteer_a pfet_01v8_lvt 2.0 0.35 p 59.85 ICHG sa_n RAMPA
        xdisb_pa pfet_01v8 1.68 0.15 p 61.95 VDD sa_n disb_mid
        xdisb_pb pfet_01v8 1.68 0.15 p 64.05 disb_mid testa disb
        xpull_a pfet_01v8 0.42 0.15 p 66.15 VDD testb_n RAMPA
        xcbn_p pfet_01v8 0.84 0.15 p 68.25 VDD CMPB cmpb_n
        xtb_p pfet_01v8 0.84 0.15 p 70.35 VDD testb_n testb
        xrst_pb pfet_01v8 0.84 0.15 p 72.45 VDD testa_n rst
        xrst_pa pfet_01v8 0.84 0.15 p 74.55 rst EN VDD
        xpull_b pfet_01v8 0.42 0.15 p 82.25 VDD testa_n RAMPB
    }
    # logic channel wires: net, track counted up from the p row, columns with a via on it
    set wires {
        sb_n 0 {17.85 19.6 19.95 21.35}
        q 0 {34.65 40.25 42 43.75 44.45 47.95 51.45}
        sa_n 0 {58.45 59.5 59.85 61.95}
        disb 0 {63.7 64.75 65.45}
        TNODE 0 {77 77.7 79.8 81.9 84 85.75 86.1 88.2 90.3 92.6}
        clk_n 1 {52.15 53.55 55.3 55.65 57.75}
        EN 2 {1.4 25.9}
        sink_a 2 {36.05 39.2}
        sn 2 {41.3 41.65 43.05}
        TEST 4 {1.4 7 7.35 13.3 13.65}
        qb 4 {24.15 31.15 31.5 35.35 36.75}
        q_low 5 {43.4 44.1}
        q_foot 5 {45.5 46.2}
        disb_mid 5 {62.65 63.35}
        cmpb_n 5 {66.5 68.95}
        rst_mid 5 {72.8 73.5}
        PHASE 6 {1.4 2.8 3.15 10.85 11.2 11.55}
        qbn 6 {22.05 23.1 23.45 24.85 25.55}
        qb_low 6 {28.7 29.4}
        rst 6 {38.85 49 73.15 73.85 74.9 75.25}
        EN 7 {25.9 26.25 74.2 74.55}
        testa_mid 8 {5.6 6.3}
        qbn_mid 8 {24.5 25.2}
        qb_top 8 {29.05 29.75 31.85}
        qb_mid 8 {33.25 33.95}
        q_top 8 {37.45 38.15}
        q_mid 8 {39.55 42.35 45.85 46.55}
        CLK 8 {53.9 54.25 54.6 54.95 92.6}
        testa 9 {9.8 10.15 61.6 64.05 69.65 76.3 78.4 80.5 82.6}
        feed_d 9 {84.35 85.4}
        RAMPA 10 {2.1 14.7 60.55 66.85 75.6}
        feed_a 10 {78.75 79.1}
        feed_c 10 {80.15 81.2}
        feed_e 10 {83.3 83.65}
        feed_f 10 {85.05 87.5}
        feed_b 10 {89.6 92.05}
        testb 11 {15.75 17.5 32.2 32.55 70.7 71.05 80.85 84.7 86.8 88.9 91}
        phase_n 12 {3.5 3.85 4.9 5.25}
        testb_mid 12 {11.9 12.6}
        disa_mid 12 {16.45 17.15}
        RAMPB 12 {19.25 64.4 82.95 91.7}
        testb_n 13 {12.25 12.95 14 46.9 47.25 66.15 70 70.35}
        testa_n 14 {5.95 6.65 7.7 8.05 9.1 9.45 28 28.35 72.1 72.45 82.25}
        ICHG 15 {20.65 49.7 59.15}
        sink_b 15 {68.6 75.95}
        CMPA 16 {30.1 30.45 38.5 40.6 40.95}
        CMPB 16 {42.7 45.15 63 65.8 67.9 68.25}
        qb 18 {23.8 30.8 31.5 35 36.4}
        sn 18 {41.3 44.8}
        disa 19 {15.05 15.4 18.2 18.9}
        qbn 19 {21.7 23.1}
        clk_n 19 {51.8 53.2 55.3 57.4}
        disb 19 {60.2 62.3 63.7}
        sb_n 20 {19.6 21}
        q 20 {34.3 37.1 42 48.3 51.1}
        sa_n 20 {58.1 59.5}
    }
    # p grid column where a net drops through the p row into the bank
    set drop {
        phase_n 5.25
        testa_n 8.05
        PHASE 10.85
        disa 15.05
        sb_n 19.95
        qbn 23.45
        qb 31.15
        sink_a 36.05
        q 40.25
        sn 41.65
        clk_n 53.55
        CLK 54.25
        sa_n 59.85
        disb 65.45
        cmpb_n 68.95
        testa 69.65
        testb_n 70.35
        rst 75.25
        sink_b 75.95
        feed_a 78.75
        feed_c 80.15
        testb 80.85
        feed_e 83.65
        feed_d 84.35
        feed_f 85.05
        TNODE 85.75
        feed_b 92.05
        TEST 13.65
    }
    # test holds in order along the bank, each near its node's drop and dealt to the rows in turn
    # name node line l
    set holds {
        xhold_phase_n phase_n PHASE 8
        xhold_testa_n testa_n phase_n 8
        xhold_disa disa VDD 8
        xhold_sb_n sb_n PHASE 20
        xhold_qbn qbn phase_n 8
        xhold_qb qb PHASE 8
        xhold_q q phase_n 8
        xhold_sn sn PHASE 20
        xhold_clk_n clk_n PHASE 20
        xhold_clk CLK phase_n 8
        xhold_sa_n sa_n phase_n 20
        xhold_disb disb VDD 8
        xhold_testa testa PHASE 8
        xhold_testb_n testb_n PHASE 8
        xhold_rst rst PHASE 8
        xhold_testb testb phase_n 8
    }
    set hold_model nfet_01v8_lvt
    set hold_rows 3
    set hold_left 1.2
    # feeds and sinks, strips lying along the bank and stacked from the bottom, the free heads on the left:
    # name l strips, net at the lowest strip, net at the highest
    set feeds {
        xfeed_ra 34.0 2 sink_a feed_a
        xfeed_rc 134.0 4 CLK feed_c
        xfeed_re 134.0 4 cmpb_n feed_e
        xfeed_rd 134.0 4 clk_n feed_d
        xfeed_rf 134.0 4 sn feed_f
        xfeed_rb 34.0 2 sink_b feed_b
    }
    # right end of the longest strips
    set feed_right 92.4
    # test load in two rows, the lower from VSS on the left, the upper back from the right to the node end
    set load_left 2.6
    set load_lower 29
    set top_pads {
        RAMPA 2.1
        CMPA 30.1
        ICHG 49.7
        CMPB 63.0
        RAMPB 91.7
    }
    set side_pads {
        EN left 2
        TEST left 4
        PHASE left 6
        CLK right 8
        TNODE right 0
    }
    set vdd_pads {4.0 47.0 90.0}

    # bank columns: drops come down from the logic rows on odd multiples of 0.35 um, and every wire that rises
    # from a hold, a resistor head or the gate buses takes a multiple of 0.7 um, so no two meet
    set grid 0.7
    set load_node [expr {$load_left + 0.83}]
    set rising [list TNODE [latch_snap $load_node $grid]]
    set taken [list [format %.2f [latch_snap $load_node $grid]]]
    set slots {}
    set ends [lrepeat $hold_rows $hold_left]
    set index 0
    foreach {name node line l} $holds {
        set row [expr {$index % $hold_rows}]
        # a hold's source and drain wires stand an odd multiple of 0.35 um from its centre, the first past
        # its contacts, and the hold moves along its row until both miss every wire already placed
        set offset [expr {(ceil(($l / 2.0 + 0.4) / $grid - 0.5) + 0.5) * $grid}]
        set x [expr {ceil(([lindex $ends $row] + $offset + 0.7 - $grid / 2.0) / $grid - 0.001) * $grid + $grid / 2.0}]
        while {[lsearch -exact $taken [format %.2f [expr {$x - $offset}]]] >= 0
                || [lsearch -exact $taken [format %.2f [expr {$x + $offset}]]] >= 0} {
            set x [expr {$x + $grid}]
        }
        lset ends $row [expr {$x + $offset}]
        # node on the side of its drop
        set side [expr {[dict get $drop $node] < $x ? -1 : 1}]
        set node_x [expr {$x + $side * $offset}]
        set line_x [expr {$x - $side * $offset}]
        lappend slots [list $name $l $x $row $node $node_x $line $line_x]
        lappend rising $node $node_x $line $line_x
        lappend taken [format %.2f $node_x] [format %.2f $line_x]
        incr index
    }
    # TEST rises past the right end of every gate bus
    set test_column [expr {[latch_snap [tcl::mathfunc::max {*}$ends] $grid] + $grid}]
    lappend rising TEST $test_column

    # each feed's free heads step left on met1 to free grid columns, the lowest strip's to the nearest
    set length 0
    foreach {name l count first last} $feeds {
        set length [expr {max($length, $l / $count + 4.16)}]
    }
    set feed_left [expr {$feed_right - $length}]
    set column [latch_snap [expr {$feed_left - 0.5 - $grid / 2.0}] $grid]
    set taken [lmap {net x} $rising {format %.2f $x}]
    set strips {}
    set row 0
    foreach {name l count first last} $feeds {
        set heads {}
        foreach {net strip} [list $first $row $last [expr {$row + $count - 1}]] {
            while {[format %.2f $column] in $taken} {
                set column [expr {$column - $grid}]
            }
            lappend rising $net $column
            lappend heads $strip $column
            set column [expr {$column - $grid}]
        }
        lappend strips [list $name $l $count $row $first $last $heads]
        incr row $count
    }
    foreach {net x} $rising {
        foreach {other y} $rising {
            if {$other ne $net && abs($x - $y) < 0.69} {
                error "bank columns of $net and $other at $x and $y"
            }
        }
        foreach {other y} $drop {
            if {$other ne $net && abs($x - $y) < 0.34} {
                error "bank column of $net at $x meets the drop of $other at $y"
            }
        }
    }

    # bank tracks, left edge first, each net on the lowest track that is free that far along
    set spans [dict create]
    foreach {net x} [concat $drop $rising] {
        if {$net eq "VDD"} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set bank_track [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.54 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set bank_track $net $track
    }
    set bank_tracks [llength $ends]

    # vertical stack
    set pitch 0.48
    set band_bottom 1.8
    set feed_base [expr {$band_bottom + 0.6}]
    set band_top [expr {$feed_base + ($row - 1) * 0.83 + 0.175}]
    set load_height [expr {4.16 + 0.51}]
    set upper_load [expr {$band_bottom + $load_height + 1.5}]
    if {$upper_load + $load_height > $band_top} {
        error "the test load stands above the feeds"
    }
    set low_row [expr {$band_top + 1.6}]
    set bank_base [expr {$low_row + ($hold_rows - 1) * 1.6 + 1.0}]
    set ring_bottom [expr {$bank_base + ($bank_tracks - 1) * $pitch + 0.6}]
    set well_bottom [expr {$ring_bottom + 0.8 + 0.5}]
    set vdd_bottom [expr {$well_bottom + 0.3}]
    set vdd_top [expr {$vdd_bottom + 0.8}]
    set prow_top [expr {$vdd_top + 0.6 + 2.52}]
    set logic_base [expr {$prow_top + 0.75}]
    set nrow_bottom [expr {$logic_base + ($logic_tracks - 1) * $pitch + 0.75}]
    set well_top [expr {$prow_top + 0.65}]
    set top_rail [expr {$nrow_bottom + 1.26 + 0.6}]
    set height [expr {$top_rail + 0.8}]

    # supply frame with its substrate taps
    latch_tap p 0 0 $width 0.8
    latch_tap p 0 0 0.8 $height
    latch_tap p [expr {$width - 0.8}] 0 $width $height
    latch_tap p 0 $ring_bottom $width [expr {$ring_bottom + 0.8}]
    latch_tap p 0 $top_rail $width $height
    latch_rect nwell 1.2 $well_bottom [expr {$width - 1.2}] $well_top
    latch_tap n 1.4 $vdd_bottom [expr {$width - 1.4}] $vdd_top

    # logic rows
    set columns [dict create]
    foreach {name model w l row x left gate right} $devices {
        if {$row eq "n"} {
            # the generator shifts its origin off the diffusion centre when the gate contact is on one side only
            set y [expr {$nrow_bottom + $w / 2.0 - 0.155}]
            latch_put $name sky130_fd_pr__$model $x $y w $w l $l nf 1 guard 0 topc 0 botc 1
            set contact [expr {$nrow_bottom + 0.13}]
            set gate_y [expr {$nrow_bottom - 0.275}]
            set rail_y $top_rail
            set edge [expr {$nrow_bottom + $w / 2.0}]
        } else {
            set y [expr {$prow_top + 0.18 - $w / 2.0}]
            latch_put $name sky130_fd_pr__$model $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
            set contact [expr {$prow_top - 0.13}]
            set gate_y [expr {$prow_top + 0.32}]
            set rail_y $vdd_top
            set edge [expr {$prow_top - $w / 2.0}]
        }
        set inner [expr {$l / 2.0 + 0.03}]
        set outer [expr {$l / 2.0 + 0.26}]
        foreach {net side} [list $left -1 $right 1] {
            set column [expr {$x + 0.7 * $side}]
            if {$net eq "VDD" || $net eq "VSS"} {
                set x1 [expr {$x + $side * $inner}]
                set x2 [expr {$x + $side * $outer}]
                latch_rect metal1 [expr {min($x1, $x2)}] [expr {min($edge, $rail_y)}] [expr {max($x1, $x2)}] [expr {max($edge, $rail_y)}]
                continue
            }
            set x1 [expr {$x + $side * $inner}]
            set x2 [expr {$column + $side * 0.16}]
            latch_rect metal1 [expr {min($x1, $x2)}] [expr {$contact - 0.13}] [expr {max($x1, $x2)}] [expr {$contact + 0.13}]
            latch_via $column $contact
            dict lappend columns $net [list $column $contact]
        }
        latch_via $x $gate_y
        dict lappend columns $gate [list $x $gate_y]
    }

    # crossings into the bank
    foreach {net x} $drop {
        dict lappend columns $net [list $x $vdd_bottom]
    }

    # pads
    set pads [dict create]
    set top_pad_y1 [expr {$height - 0.8}]
    foreach {net x} $top_pads {
        dict set pads $net [list metal2 [expr {$x - 0.4}] $top_pad_y1 [expr {$x + 0.4}] $height]
        dict lappend columns $net [list $x [expr {$height - 0.4}]]
    }
    foreach {net side index} $side_pads {
        set y [expr {$logic_base + $index * $pitch}]
        if {$side eq "left"} {
            set x 1.4
            dict set pads $net [list metal2 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]]
            latch_rect metal2 0.4 [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        } else {
            set x [expr {$width - 1.4}]
            dict set pads $net [list metal2 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]]
            latch_rect metal2 $x [expr {$y - 0.13}] [expr {$width - 0.4}] [expr {$y + 0.13}]
        }
        dict lappend columns $net [list $x $y]
    }

    # logic channel
    set levels [dict create]
    foreach {net index xs} $wires {
        set y [expr {$logic_base + $index * $pitch}]
        foreach x $xs {
            dict lappend levels [list $net [format %.3f $x]] $y
            latch_via $x $y
        }
        # vias of one net on neighbouring n and p columns sit closer than the met2 spacing, so join them
        set xs [lsort -real $xs]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.5} {
                latch_rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            }
        }
        latch_rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
    }

    # columns, each from its device, pad or drop through every wire of its net that has a via on it
    set spans $levels
    dict for {net points} $columns {
        foreach point $points {
            lassign $point x end
            set key [list $net [format %.3f $x]]
            if {![dict exists $levels $key]} {
                error "no wire of $net takes the column at $x"
            }
            dict lappend spans $key $end
        }
    }
    # vias closer than two via heights on one column are joined at via width, so that no notch is left between them
    dict for {key ys} $spans {
        set x [lindex $key 1]
        set ys [lsort -real $ys]
        latch_rect metal2 [expr {$x - 0.07}] [lindex $ys 0] [expr {$x + 0.07}] [lindex $ys end]
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            if {$high - $low < 0.8} {
                latch_rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            }
        }
    }

    set lifts [dict create]
    # holds, gate contacts below on one bus a row
    set buses {}
    foreach slot $slots {
        lassign $slot name l x row node node_x line line_x
        set y [expr {$low_row + ($hold_rows - 1 - $row) * 1.6}]
        latch_put $name sky130_fd_pr__$hold_model $x $y w 0.42 l $l nf 1 guard 0 topc 0 botc 1
        set contact [expr {$y + 0.155}]
        foreach {net column} [list $node $node_x $line $line_x] {
            set inner [expr {$x + ($column > $x ? 1 : -1) * ($l / 2.0 + 0.03)}]
            set outer [expr {$column + ($column > $x ? 0.16 : -0.16)}]
            latch_rect metal1 [expr {min($inner, $outer)}] [expr {$contact - 0.13}] [expr {max($inner, $outer)}] [expr {$contact + 0.13}]
            latch_via $column $contact
            if {$net eq "VDD"} {
                set y2 [expr {$vdd_bottom + 0.4}]
                latch_rect metal2 [expr {$column - 0.07}] $contact [expr {$column + 0.07}] $y2
                latch_via $column $y2
            } else {
                dict lappend lifts $net [list $column $contact]
            }
        }
        set gate [expr {$y - 0.33}]
        set left [expr {$x - $l / 2.0 + 0.02}]
        set right [expr {$x + $l / 2.0 - 0.02}]
        if {[dict exists $buses $gate]} {
            lassign [dict get $buses $gate] low high
            dict set buses $gate [list [expr {min($low, $left)}] [expr {max($high, $right)}]]
        } else {
            dict set buses $gate [list $left $right]
        }
    }
    set bottom {}
    dict for {gate span} $buses {
        lassign $span low high
        latch_rect metal1 $low [expr {$gate - 0.115}] [expr {max($high, $test_column + 0.16)}] [expr {$gate + 0.115}]
        latch_via $test_column $gate
        lappend bottom $gate
    }
    dict lappend lifts TEST [list $test_column [tcl::mathfunc::min {*}$bottom]]

    # feeds and sinks, turned to lie along the bank
    foreach entry $strips {
        lassign $entry name l count row first last heads
        set length [expr {$l / $count + 4.16}]
        set y [expr {$feed_base + $row * 0.83}]
        latch_put $name sky130_fd_pr__res_high_po_0p35 [expr {$feed_left + $length / 2.0}] \
            [expr {$y + ($count - 1) * 0.83 / 2.0}] w 0.35 l [expr {$l / $count}] nx $count guard 0 turned 90
        latch_chain_turned $feed_left [expr {$feed_left + $length}] $y $count
        foreach {net strip} [list $first $row $last [expr {$row + $count - 1}]] {
            set column [dict get $heads $strip]
            set y [expr {$feed_base + $strip * 0.83}]
            latch_rect metal1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$feed_left + 1.0}] [expr {$y + 0.13}]
            latch_via $column $y
            dict lappend lifts $net [list $column $y]
        }
    }

    # test load, chained from VSS at the left of the lower row and back along the upper row to the node end
    set segment 0.51
    set upper [expr {$load_lower - 1}]
    set lower_top [expr {$band_bottom + $load_height}]
    latch_put xload_lower sky130_fd_pr__res_high_po_0p35 [expr {$load_left + ($load_lower - 1) * 0.83 / 2.0}] \
        [expr {$band_bottom + $load_height / 2.0}] w 0.35 l $segment nx $load_lower guard 0
    latch_put xload_upper sky130_fd_pr__res_high_po_0p35 [expr {$load_node + ($upper - 1) * 0.83 / 2.0}] \
        [expr {$upper_load + $load_height / 2.0}] w 0.35 l $segment nx $upper guard 0
    latch_chain $load_left $load_lower $band_bottom $lower_top top
    latch_chain $load_node $upper $upper_load [expr {$upper_load + $load_height}] top
    set x [expr {$load_left + ($load_lower - 1) * 0.83}]
    latch_rect metal1 [expr {$x - 0.125}] [expr {$lower_top - 1.0}] [expr {$x + 0.125}] [expr {$upper_load + 1.0}]
    set y [expr {$upper_load + 0.4}]
    dict lappend lifts TNODE [list [latch_head $load_node $y $grid] $y]
    latch_rect metal1 [expr {$load_left - 0.125}] 0.8 [expr {$load_left + 0.125}] [expr {$band_bottom + 1.0}]

    # bank tracks, with the drops from above and the lifts from below
    dict for {net track} $bank_track {
        set y [expr {$bank_base + $track * $pitch}]
        set xs {}
        if {[dict exists $drop $net]} {
            set x [dict get $drop $net]
            latch_rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $vdd_bottom
            latch_via $x $y
            lappend xs $x
        }
        if {[dict exists $lifts $net]} {
            foreach point [dict get $lifts $net] {
                lassign $point x low
                latch_rect metal2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $y
                latch_via $x $y
                lappend xs $x
            }
        }
        # a drop and a lift of one net half a grid step apart are joined in met2
        set xs [lsort -real $xs]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.5} {
                latch_rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            }
        }
        latch_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }

    # supply pads
    foreach x $vdd_pads {
        latch_pad $x [expr {($vdd_bottom + $vdd_top) / 2.0}]
    }
    foreach x {15 65 85} {
        latch_pad $x [expr {$height - 0.4}]
    }
    foreach x {4 47 90} {
        latch_pad $x 0.4
    }
    set middle [lindex $vdd_pads 1]
    dict set pads VDD [list metal2 [expr {$middle - 0.4}] $vdd_bottom [expr {$middle + 0.4}] $vdd_top]
    dict set pads VSS [list metal2 64.6 [expr {$height - 0.8}] 65.4 $height]

    # ports in the schematic's order
    set index 1
    foreach port {VDD VSS EN TEST PHASE CMPA CMPB ICHG RAMPA RAMPB CLK TNODE} {
        lassign [dict get $pads $port] layer x1 y1 x2 y2
        set corners [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
        dict set pads $port [list $layer {*}$corners]
        pin $port $index $layer {*}$corners
        incr index
    }
    return $pads
}

# a generated device whose own origin lands on x y, turned by Magic's orientation (90) when asked
proc latch_put {instance device x y args} {
    set turn 0
    if {[dict exists $args turned]} {
        set turn [dict get $args turned]
        dict unset args turned
    }
    place $instance $device 0 0 {*}$args
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    if {$turn} {
        getcell $cell $turn child 0 0 parent [um [format %.3f $x]] [um [format %.3f $y]]
    } else {
        getcell $cell child 0 0 parent [um [format %.3f $x]] [um [format %.3f $y]]
    }
    identify $instance
    select clear
}

proc latch_rect {layer x1 y1 x2 y2} {
    rect $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

proc latch_via {x y} {
    latch_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    latch_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    latch_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# met2 pad on a met1 rail
proc latch_pad {x y} {
    latch_rect via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    latch_rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# tap strip under a met1 rail, p on VSS or n on VDD
proc latch_tap {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    latch_rect metal1 $x1 $y1 $x2 $y2
    latch_rect $diff [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    latch_rect ${diff}cont [expr {$x1 + 0.315}] [expr {$y1 + 0.315}] [expr {$x2 - 0.315}] [expr {$y2 - 0.315}]
    latch_rect locali [expr {$x1 + 0.235}] [expr {$y1 + 0.235}] [expr {$x2 - 0.235}] [expr {$y2 - 0.235}]
    latch_rect viali [expr {$x1 + 0.315}] [expr {$y1 + 0.315}] [expr {$x2 - 0.315}] [expr {$y2 - 0.315}]
}

# series jumpers on the heads of strips drawn side by side; the chain's two ends stay open
proc latch_chain {x strips bottom top first} {
    set side $first
    for {set strip 0} {$strip < $strips - 1} {incr strip} {
        set x1 [expr {$x + $strip * 0.83 - 0.125}]
        set x2 [expr {$x1 + 0.83 + 0.25}]
        if {$side eq "bottom"} {
            latch_rect metal1 $x1 [expr {$bottom + 0.5}] $x2 [expr {$bottom + 1.0}]
            set side top
        } else {
            latch_rect metal1 $x1 [expr {$top - 1.0}] $x2 [expr {$top - 0.5}]
            set side bottom
        }
    }
}

# a multiple of step, to the nearest
proc latch_snap {x step} {
    return [expr {round($x / $step) * $step}]
}

# via on the bank grid beside a resistor head, joined to the head on met1; returns its x
proc latch_head {x y step} {
    set column [latch_snap $x $step]
    latch_rect metal1 [expr {min($x - 0.125, $column - 0.16)}] [expr {$y - 0.13}] [expr {max($x + 0.125, $column + 0.16)}] [expr {$y + 0.13}]
    latch_via $column $y
    return $column
}

# series jumpers on the heads of turned strips stacked from y, the first at the right end; the two ends stay open
proc latch_chain_turned {left right y strips} {
    for {set strip 0} {$strip < $strips - 1} {incr strip} {
        set y1 [expr {$y + $strip * 0.83 - 0.125}]
        set y2 [expr {$y1 + 0.83 + 0.25}]
        if {$strip % 2 == 0} {
            latch_rect metal1 [expr {$right - 1.0}] $y1 [expr {$right - 0.5}] $y2
        } else {
            latch_rect metal1 [expr {$left + 0.5}] $y1 [expr {$left + 1.0}] $y2
        }
    }
}
