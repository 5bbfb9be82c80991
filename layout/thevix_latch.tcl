proc thevix_latch {} {
    load thevix_latch -silent
    box values 0 0 0 0

    set width 94.0
    set logic_tracks 21
    set bank_tracks 13
    # name model w l row x left gate right
    set devices {
        xdis_a nfet_01v8 1.0 0.15 n 2.8 RAMPA disa VSS
        xtest_sw nfet_01v8 1.0 0.15 n 4.9 RAMPA testa TNODE
        xfeed_sa nfet_01v8 0.42 0.15 n 7.0 feed_a testa TNODE
        xsink_a nfet_01v8 0.42 0.15 n 9.1 VSS CMPA sink_a
        xphn_n nfet_01v8 0.42 0.15 n 11.2 phase_n PHASE VSS
        xtan_nb nfet_01v8 0.84 0.15 n 13.3 VSS phase_n testa_mid
        xtan_na nfet_01v8 0.84 0.15 n 15.4 testa_mid TEST testa_n
        xta_n nfet_01v8 0.42 0.15 n 17.5 VSS testa_n testa
        xtbn_nb nfet_01v8 0.84 0.15 n 19.6 VSS PHASE testb_mid
        xtbn_na nfet_01v8 0.84 0.15 n 21.7 testb_mid TEST testb_n
        xtb_n nfet_01v8 0.42 0.15 n 23.8 VSS testb_n testb
        xrst_nb nfet_01v8 0.84 0.15 n 25.9 VSS testa_n rst_mid
        xrst_na nfet_01v8 0.84 0.15 n 28.0 rst_mid EN rst
        xsn_n nfet_01v8 0.42 0.15 n 30.1 VSS CMPA sn
        xqb_nm nfet_01v8 0.84 0.15 n 32.2 VSS testa_n qb_low
        xqb_na nfet_01v8 0.84 0.15 n 34.3 qb_low CMPA qb
        xqb_nb nfet_01v8 0.42 0.15 n 36.4 VSS q qb
        xqb_nc nfet_01v8 0.42 0.15 n 38.5 VSS testb qb
        xq_na nfet_01v8 0.42 0.15 n 40.6 VSS qb q
        xq_nb nfet_01v8 0.42 0.15 n 42.7 VSS rst q
        xq_nc nfet_01v8 1.26 0.15 n 44.8 q_low CMPB q
        xq_nd nfet_01v8 1.26 0.15 n 46.9 q_low sn q_foot
        xq_nm nfet_01v8 1.26 0.15 n 49.0 q_foot testb_n VSS
        xqbn_nb nfet_01v8 1.0 0.15 n 51.1 VSS EN qbn_mid
        xqbn_na nfet_01v8 1.0 0.15 n 53.2 qbn_mid qb qbn
        xsb_n nfet_01v8 0.42 0.15 n 55.3 VSS qbn sb_n
        xsa_n nfet_01v8 0.42 0.15 n 57.4 sa_n clk_n VSS
        xdisa_na nfet_01v8 0.42 0.15 n 59.5 disa sb_n VSS
        xdisa_nb nfet_01v8 0.42 0.15 n 61.6 disa testb VSS
        xdisb_na nfet_01v8 0.42 0.15 n 63.7 VSS sa_n disb
        xdisb_nb nfet_01v8 0.42 0.15 n 65.8 VSS testa disb
        xclkn_n nfet_01v8 0.5 0.15 n 67.9 VSS q clk_n
        xclk_n_0 nfet_01v8 1.0 0.15 n 70.0 VSS clk_n CLK
        xclk_n_1 nfet_01v8 1.0 0.15 n 72.1 VSS clk_n CLK
        xcbn_n nfet_01v8 0.42 0.15 n 74.2 VSS CMPB cmpb_n
        xfeed_sc nfet_01v8 0.42 0.15 n 76.3 TNODE testa feed_c
        xfeed_se nfet_01v8 0.42 0.15 n 78.4 TNODE testa feed_e
        xfeed_sd nfet_01v8 0.42 0.15 n 80.5 TNODE testb feed_d
        xfeed_sf nfet_01v8 0.42 0.15 n 82.6 TNODE testb feed_f
        xsink_b nfet_01v8 0.42 0.15 n 84.7 sink_b CMPB VSS
        xfeed_sb nfet_01v8 0.42 0.15 n 86.8 TNODE testb feed_b
        xtest_swb nfet_01v8 1.0 0.15 n 88.9 TNODE testb RAMPB
        xdis_b nfet_01v8 1.0 0.15 n 91.0 VSS disb RAMPB
        xsteer_a pfet_01v8_lvt 2.0 0.35 p 3.15 RAMPA sa_n ICHG
        xpull_a pfet_01v8 0.42 0.15 p 5.95 RAMPA testb_n VDD
        xphn_p pfet_01v8 0.84 0.15 p 8.75 VDD PHASE phase_n
        xtan_pb pfet_01v8 0.84 0.15 p 11.55 VDD phase_n testa_n
        xtan_pa pfet_01v8 0.84 0.15 p 13.65 VDD TEST testa_n
        xta_p pfet_01v8 0.84 0.15 p 16.45 VDD testa_n testa
        xtbn_pb pfet_01v8 0.84 0.15 p 19.25 VDD PHASE testb_n
        xtbn_pa pfet_01v8 0.84 0.15 p 21.35 VDD TEST testb_n
        xtb_p pfet_01v8 0.84 0.15 p 24.15 VDD testb_n testb
        xrst_pb pfet_01v8 0.84 0.15 p 26.95 VDD testa_n rst
        xrst_pa pfet_01v8 0.84 0.15 p 29.05 VDD EN rst
        xsn_p pfet_01v8 0.84 0.15 p 31.85 VDD CMPA sn
        xqb_pa pfet_01v8 2.52 0.15 p 34.65 VDD CMPA qb_top
        xqb_pm pfet_01v8 2.52 0.15 p 37.45 qb_top testa_n VDD
        xqb_pc pfet_01v8 2.52 0.15 p 39.55 qb_top testb qb_mid
        xqb_pb pfet_01v8 2.52 0.15 p 42.35 qb_mid q qb
        xq_pa pfet_01v8 2.52 0.15 p 45.15 q_top qb VDD
        xq_pb pfet_01v8 2.52 0.15 p 47.25 q_top rst q_mid
        xq_pc pfet_01v8 2.52 0.15 p 50.05 q_mid CMPB q
        xq_pd pfet_01v8 2.52 0.15 p 52.85 q_mid sn q
        xq_pm pfet_01v8 2.52 0.15 p 54.95 q_mid testb_n q
        xqbn_pa pfet_01v8 1.0 0.15 p 57.75 qbn qb VDD
        xqbn_pb pfet_01v8 1.0 0.15 p 60.55 qbn EN VDD
        xsb_p pfet_01v8 0.84 0.15 p 63.35 VDD qbn sb_n
        xsa_p pfet_01v8 0.84 0.15 p 65.45 sa_n clk_n VDD
        xdisa_pa pfet_01v8 1.68 0.15 p 68.25 disa_mid sb_n VDD
        xdisa_pb pfet_01v8 1.68 0.15 p 71.05 disa testb disa_mid
        xdisb_pa pfet_01v8 1.68 0.15 p 73.15 disb_mid sa_n VDD
        xdisb_pb pfet_01v8 1.68 0.15 p 75.95 disb_mid testa disb
        xclkn_p pfet_01v8 1.0 0.15 p 78.75 clk_n q VDD
        xclk_p_0 pfet_01v8 2.0 0.15 p 80.85 CLK clk_n VDD
        xclk_p_1 pfet_01v8 2.0 0.15 p 83.65 CLK clk_n VDD
        xcbn_p pfet_01v8 0.84 0.15 p 86.45 cmpb_n CMPB VDD
        xpull_b pfet_01v8 0.42 0.15 p 88.55 VDD testa_n RAMPB
        xsteer_b pfet_01v8_lvt 2.0 0.35 p 90.65 ICHG sb_n RAMPB
    }
    # logic channel track of each net, counted up from the p row
    set track {
        TNODE 0
        RAMPA 1
        feed_a 1
        testb 1
        testb_mid 1
        EN 2
        RAMPB 2
        disa_mid 2
        feed_e 2
        disa 3
        disb_mid 3
        feed_b 3
        TEST 4
        feed_c 4
        rst 4
        sa_n 5
        sink_b 5
        PHASE 6
        feed_f 6
        qbn 6
        rst_mid 6
        ICHG 7
        CLK 8
        CMPA 8
        qb_mid 8
        testa 9
        feed_d 10
        testb_n 10
        cmpb_n 11
        sn 11
        disb 12
        phase_n 12
        qb_low 12
        qb_top 12
        sink_a 13
        testa_n 13
        q 14
        qb 15
        testa_mid 15
        sb_n 16
        clk_n 17
        q_foot 18
        q_low 18
        qbn_mid 18
        q_mid 19
        q_top 19
        CMPB 20
    }
    # p grid column where a net drops through the p row into the bank
    set drop {
        sn 8.05
        q 10.15
        sink_a 10.85
        feed_a 15.05
        sa_n 15.75
        testb_n 18.55
        testa_n 20.65
        PHASE 23.45
        rst 25.55
        phase_n 28.35
        disa 30.45
        qbn 31.15
        qb 33.25
        testa 33.95
        testb 36.05
        sb_n 38.15
        disb 40.95
        clk_n 43.75
        CLK 45.85
        feed_c 48.65
        feed_d 58.45
        TNODE 59.15
        feed_f 68.95
        cmpb_n 69.65
        feed_e 73.85
        sink_b 74.55
        feed_b 79.45
    }
    # bank channel track of each net, counted up from the resistor heads
    set bank_track {
        phase_n 0
        PHASE 1
        feed_e 1
        feed_d 2
        testa 2
        testb 2
        testb_n 2
        sn 3
        clk_n 4
        q 4
        sink_a 5
        disa 6
        disb 6
        sink_b 6
        testa_n 6
        feed_a 7
        feed_c 8
        sa_n 8
        feed_f 9
        qbn 9
        rst 9
        cmpb_n 10
        qb 10
        sb_n 10
        CLK 11
        feed_b 12
    }
    # name l strips x of the first strip, net at the first strip, net at the last
    set bank {
        xhold_phase_n 672.0 6 2.595 phase_n PHASE
        xhold_testb_n 672.0 6 7.575 testb_n PHASE
        xhold_testa_n 672.0 6 12.555 testa_n phase_n
        xhold_rst 672.0 6 17.535 rst PHASE
        xhold_sn 672.0 6 22.515 sn PHASE
        xhold_testa 672.0 6 27.495 testa PHASE
        xhold_qb 672.0 6 32.475 qb PHASE
        xhold_disa 672.0 6 37.455 disa VDD
        xhold_q 672.0 6 42.435 q phase_n
        xhold_sa_n 672.0 6 47.415 sa_n phase_n
        xhold_qbn 672.0 6 52.395 qbn phase_n
        xhold_testb 672.0 6 57.375 testb phase_n
        xhold_sb_n 672.0 6 62.355 sb_n PHASE
        xhold_clk_n 672.0 6 67.335 clk_n PHASE
        xhold_disb 672.0 6 72.315 disb VDD
        xhold_clk 672.0 6 77.295 CLK phase_n
        xfeed_ra 34.0 2 82.275 feed_a sink_a
        xfeed_rf 134.0 2 83.935 sn feed_f
        xfeed_rd 134.0 2 85.595 clk_n feed_d
        xfeed_rc 134.0 2 87.255 CLK feed_c
        xfeed_re 134.0 2 88.915 cmpb_n feed_e
        xfeed_rb 34.0 2 90.575 feed_b sink_b
    }
    # pads on n grid columns along the top edge
    set top_pads {
        RAMPA 2.1
        CMPA 30.1
        ICHG 49.7
        CMPB 63.0
        RAMPB 91.7
    }
    set side_pads {
        EN left
        TEST left
        PHASE left
        CLK right
        TNODE right
    }
    set vdd_pads {4.0 47.0 90.0}

    # vertical stack
    set pitch 0.48
    set load_bottom 1.8
    set hold_bottom 7.6
    set hold_top [expr {$hold_bottom + 672.0 / 6 + 4.16}]
    set bank_base [expr {$hold_top + 1.0}]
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
    set side_columns [dict create]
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
    foreach {net side} $side_pads {
        set y [expr {$logic_base + [dict get $track $net] * $pitch}]
        if {$side eq "left"} {
            set x 1.4
            dict set pads $net [list metal2 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]]
            latch_rect metal2 0.4 [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        } else {
            set x [expr {$width - 1.4}]
            dict set pads $net [list metal2 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]]
            latch_rect metal2 $x [expr {$y - 0.13}] [expr {$width - 0.4}] [expr {$y + 0.13}]
        }
        latch_via $x $y
        lappend side_columns $net $x
    }

    # logic channel
    foreach {net index} $track {
        set y [expr {$logic_base + $index * $pitch}]
        set xs {}
        foreach point [dict get $columns $net] {
            lassign $point x end
            latch_rect metal2 [expr {$x - 0.07}] [expr {min($y, $end)}] [expr {$x + 0.07}] [expr {max($y, $end)}]
            latch_via $x $y
            lappend xs $x
        }
        if {[dict exists $side_columns $net]} {
            lappend xs [dict get $side_columns $net]
        }
        # vias of one net on neighbouring n and p columns sit closer than the met2 spacing, so join them
        set xs [lsort -real $xs]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left < 0.5} {
                latch_rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            }
        }
        latch_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }

    # resistor bank
    set head_y [expr {$hold_top - 0.4}]
    set heads [dict create]
    foreach {name l strips x first last} $bank {
        set segment [expr {$l / $strips}]
        set centre [expr {$x + ($strips - 1) * 0.83 / 2.0}]
        latch_put $name sky130_fd_pr__res_high_po_0p35 $centre [expr {$hold_top - ($segment + 4.16) / 2.0}] \
            w 0.35 l $segment nx $strips guard 0
        latch_chain $x $strips [expr {$hold_top - $segment - 4.16}] $hold_top bottom
        dict lappend heads $first $x
        dict lappend heads $last [expr {$x + ($strips - 1) * 0.83}]
    }
    foreach {net x} $drop {
        if {$net eq "TNODE"} continue
        set y [expr {$bank_base + [dict get $bank_track $net] * $pitch}]
        latch_rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $vdd_bottom
        latch_via $x $y
        set xs [list $x]
        foreach head [dict get $heads $net] {
            latch_rect metal2 [expr {$head - 0.07}] $head_y [expr {$head + 0.07}] $y
            latch_via $head $y
            latch_via $head $head_y
            lappend xs $head
        }
        latch_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
    foreach head [dict get $heads VDD] {
        set y [expr {$vdd_bottom + 0.4}]
        latch_rect metal2 [expr {$head - 0.07}] $head_y [expr {$head + 0.07}] $y
        latch_via $head $y
        latch_via $head $head_y
    }

    # test load, chained from the node end on the right down to VSS on the left
    set load_top [expr {$load_bottom + 4.66}]
    set node [dict get $drop TNODE]
    set first [expr {$node - 56 * 0.83}]
    latch_put xload sky130_fd_pr__res_high_po_0p35 [expr {$node - 28 * 0.83}] [expr {$load_bottom + 2.33}] \
        w 0.35 l 0.5 nx 57 guard 0
    latch_chain $first 57 $load_bottom $load_top top
    latch_rect metal2 [expr {$node - 0.07}] [expr {$load_top - 0.4}] [expr {$node + 0.07}] $vdd_bottom
    latch_via $node [expr {$load_top - 0.4}]
    latch_rect metal1 [expr {$first - 0.125}] 0.8 [expr {$first + 0.125}] [expr {$load_bottom + 1.0}]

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

# a generated device whose own origin lands on x y
proc latch_put {instance device x y args} {
    place $instance $device 0 0 {*}$args
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    getcell $cell child 0 0 parent [um [format %.3f $x]] [um [format %.3f $y]]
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
