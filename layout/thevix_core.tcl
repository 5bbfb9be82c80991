# a block's port pad, moved to core coordinates
proc core_pad {instance port} {
    global pads core_block
    lassign [dict get $core_block $instance] cell x y
    if {![dict exists $pads $cell $port]} {
        error "$cell has no pad $port"
    }
    lassign [dict get $pads $cell $port] layer x1 y1 x2 y2
    if {$layer ni {met2 metal2 m2}} {
        error "$cell pad $port is on $layer, not met2"
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc core_centre {instance port} {
    lassign [core_pad $instance $port] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# straight wire along a centre line, squared off half a width past its ends
proc core_wire {layer x1 y1 x2 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc core_via3 {x y} {
    foreach layer {met3 met4} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2 onto a block pad under a met3 landing; a wire that goes on up on met4 gets its via3 rise um
# along the landing, because magic cannot stack via3 on via2 in one cell
proc core_drop {instance port {rise 0}} {
    lassign [core_centre $instance $port] x y
    set top [expr {$y + $rise}]
    rect met3 [expr {$x - 0.3}] [expr {min($y, $top) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $top) + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$rise != 0} {
        core_via3 $x $top
    }
    return [list $x $top]
}

# via2 cuts where a met3 strap crosses a block pad
proc core_tap {instance port y1 y2} {
    lassign [core_pad $instance $port] x1 p1 x2 p2
    set low [expr {max($y1, $p1) + 0.05}]
    set high [expr {min($y2, $p2) - 0.05}]
    if {$high - $low < 0.28} {
        error "$instance pad $port misses its strap"
    }
    rect via2 [expr {$x1 + 0.05}] $low [expr {$x2 - 0.05}] $high
}

# via3 cuts where a met3 strap crosses a met4 trunk
proc core_stitch {x1 x2 y1 y2} {
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# a core port, kept for the returned dict
proc core_pin {ports name index layer x1 y1 x2 y2} {
    upvar $ports found
    pin $name $index $layer $x1 $y1 $x2 $y2
    dict set found $name [list $layer $x1 $y1 $x2 $y2]
}

proc thevix_core {} {
    global core_block

    # floorplan: the latch at the bottom, the ramp capacitors over it and the comparators between them
    # every track above the latch follows its height and the capacitors' side
    set width 112.5
    set latch_top 50.745
    # the bottom plate is 1.86 um wider than the capacitor, for its contact strip on the right
    set ramp_side 21.05
    set plate_y [expr {$latch_top + 3.5}]
    set comparator_top [expr {$plate_y + $ramp_side + 1.48}]
    set comparator_y [expr {$comparator_top - 13.35}]

    # the comparators stand 2 um apart, clear of the n-well spacing, about the core's middle
    set core_block [list \
        xlatch [list thevix_latch 9.5 0] \
        xcmp_a [list thevix_comparator 35.7 $comparator_y] \
        xcmp_b [list thevix_comparator 57.5 $comparator_y]]
    set slots [list \
        xlatch [list 9.5 0 103.5 $latch_top] \
        xcmp_a [list 35.7 $comparator_y 55.5 $comparator_top] \
        xcmp_b [list 57.5 $comparator_y 77.3 $comparator_top]]
    set plates [list xcap_a [list 9.5 $plate_y] xcap_b [list [expr {103.5 - $ramp_side - 1.86}] $plate_y]]

    # power trunks on met4 at both sides, x spans
    set trunks {VSS {0 2.9} VDD {3.3 6.2} VDD {106.3 109.2} VSS {109.6 112.5}}

    # met3 tracks from the bottom: the latch's VDD rail across its VDD pad, over the latch's top edge, the
    # bottom-plate strap, under the comparators, then above the capacitors, whose dielectric keeps 1.34 um
    # from any other met3
    set latch_vdd [list [expr {$latch_top - 18.1}] [expr {$latch_top - 16.5}]]
    set ichg_track [expr {$latch_top + 0.95}]
    set plate_strap [list [expr {$latch_top + 1.7}] [expr {$latch_top + 3.6}]]
    set out_track [expr {$comparator_y - 0.7}]
    set ramp_track [expr {$comparator_top + 1.0}]
    set vth_track [expr {$comparator_top + 1.9}]
    set comparator_vdd [list [expr {$comparator_top + 2.5}] [expr {$comparator_top + 4.0}]]
    set en_track [expr {$comparator_top + 4.6}]
    set pb_track [list [expr {$comparator_top + 5.2}] [expr {$comparator_top + 5.8}]]
    set height [lindex $pb_track 1]

    # side channels on met4, x of each wire; the clock keeps 0.9 um from the test node
    set channel {PHASE 6.8 TEST 7.7 EN 8.6 TNODE 104.1 CLK 105.6}

    load thevix_core -silent
    set ports {}

    # ramp capacitors
    foreach {name corner} $plates {
        lassign $corner x y
        # the top plate is contacted by a met4 strip (ccov 10), not covered: Magic's rules count met4 over
        # met3 inside the capacitor as 84 aF/um2 of wiring that the plate itself shields, 44.5 fF a ramp
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $ramp_side l $ramp_side ccov 10
        select cell $name
        lassign [box values] x1 y1
        if {$x1 != round($x * 200) || $y1 != round($y * 200)} {
            error "$name drawn with its corner at [expr {$x1 / 200.0}] [expr {$y1 / 200.0}], not at $x $y"
        }
    }

    # blocks, each checked against its slot so that one that grows fails here
    dict for {name placement} $core_block {
        lassign $placement cell x y
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y]
        identify $name
        select cell $name
        lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
        lassign [dict get $slots $name] s1 t1 s2 t2
        if {$x1 < $s1 - 0.001 || $y1 < $t1 - 0.001 || $x2 > $s2 + 0.001 || $y2 > $t2 + 0.001} {
            error "$name spans $x1 $y1 $x2 $y2, outside its slot $s1 $t1 $s2 $t2"
        }
    }
    select clear

    # top plates, cap A's over the latch's RAMPA pad and cap B's over RAMPB
    foreach {name net} {xcap_a RAMPA xcap_b RAMPB} {
        lassign [dict get $plates $name] x y
        set plate($net) [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $ramp_side + 0.005}] [expr {$y + $ramp_side + 0.005}]]
        lassign [core_centre xlatch $net] px
        if {$px - 0.3 < $x + 0.395 || $px + 0.3 > $x + $ramp_side + 0.005} {
            error "latch pad $net at $px is not under the top plate of $name"
        }
    }

    # power trunks
    foreach {net span} $trunks {
        lassign $span x1 x2
        rect met4 $x1 0 $x2 $height
    }

    # latch VDD rail
    lassign $latch_vdd y1 y2
    rect met3 0 $y1 $width $y2
    core_tap xlatch VDD $y1 $y2
    foreach {net span} $trunks {
        if {$net eq "VDD"} {
            core_stitch {*}$span $y1 $y2
        }
    }

    # bottom plates and the latch's top VSS rail on one strap
    lassign $plate_strap y1 y2
    rect met3 0 $y1 $width $y2
    foreach {net span} $trunks {
        if {$net eq "VSS"} {
            core_stitch {*}$span $y1 $y2
        }
    }
    lassign [core_pad xlatch VSS] x1 p1 x2 p2
    rect met3 [expr {$x1 - 0.2}] [expr {$p1 - 0.2}] [expr {$x2 + 0.2}] $y1
    core_tap xlatch VSS $p1 $p2

    # comparator VSS, risers from the strap
    foreach name {xcmp_a xcmp_b} {
        lassign [core_drop $name VSS 0.45] x y
        core_wire met4 $x $y $x [expr {($y1 + $y2) / 2.0}] 1.0
        core_stitch [expr {$x - 0.5}] [expr {$x + 0.5}] $y1 $y2
    }

    # comparator VDD, drops from a strap above the capacitors
    lassign $comparator_vdd y1 y2
    rect met3 0 $y1 $width $y2
    foreach {net span} $trunks {
        if {$net eq "VDD"} {
            core_stitch {*}$span $y1 $y2
        }
    }
    foreach name {xcmp_a xcmp_b} {
        lassign [core_drop $name VDD 0.45] x y
        core_wire met4 $x $y $x [expr {($y1 + $y2) / 2.0}] 1.0
        core_stitch [expr {$x - 0.5}] [expr {$x + 0.5}] $y1 $y2
    }

    # ramps: met4 from the switches up into the top plate, and from the top plate's upper edge over to the
    # comparator, the horizontal runs equal for A and B
    lassign [core_centre xcmp_a INP] inp_a
    lassign [core_centre xcmp_b INP] inp_b
    set run [expr {$inp_a - ([lindex $plate(RAMPA) 2] - 0.3)}]
    set columns [list RAMPA [expr {$inp_a - $run}] RAMPB [expr {$inp_b + $run}]]
    foreach {net comparator index} {RAMPA xcmp_a 9 RAMPB xcmp_b 10} {
        lassign $plate($net) px1 py1 px2 py2
        set middle [expr {($py1 + $py2) / 2.0}]
        lassign [core_drop xlatch $net 0.45] x y
        core_wire met4 $x $y $x $middle
        set column [dict get $columns $net]
        if {$column - 0.3 < $px1 || $column + 0.3 > $px2} {
            error "$net column at $column leaves its top plate"
        }
        core_wire met4 [expr {min($x, $column)}] $middle [expr {max($x, $column)}] $middle 1.0
        core_wire met4 $column $middle $column $ramp_track
        core_via3 $column $ramp_track
        lassign [core_drop $comparator INP] x y
        core_wire met3 $column $ramp_track $x $ramp_track
        core_wire met3 $x $y $x $ramp_track
        set cx [expr {($px1 + $px2) / 2.0}]
        core_pin ports $net $index met4 [expr {$cx - 0.5}] [expr {$middle - 0.5}] [expr {$cx + 0.5}] [expr {$middle + 0.5}]
    }

    # threshold, equal drops and equal halves of one track from the port between the comparators
    lassign [core_drop xcmp_a INN 0.45] xa ya
    lassign [core_drop xcmp_b INN 0.45] xb yb
    if {abs($ya - $yb) > 0.001} {
        error "INN pads of the comparators are not level"
    }
    set middle [expr {($xa + $xb) / 2.0}]
    foreach x [list $xa $xb] {
        core_wire met4 $x $ya $x $vth_track
        core_via3 $x $vth_track
    }
    core_wire met3 $xa $vth_track $xb $vth_track
    core_via3 $middle $vth_track
    core_pin ports VTH 7 met4 [expr {$middle - 0.3}] [expr {$vth_track - 0.3}] [expr {$middle + 0.3}] $height

    # bias line along the top edge
    lassign $pb_track y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    lassign [core_centre xcmp_a PB] xa
    lassign [core_centre xcmp_b PB] xb
    core_pin ports PB 6 met3 [expr {$xa - 0.3}] $y1 [expr {$xb + 0.3}] $y2
    foreach name {xcmp_a xcmp_b} {
        lassign [core_drop $name PB 0.45] x low
        core_wire met4 $x $low $x $y
        core_via3 $x $y
    }

    # enable, up the left channel from the bottom edge to the latch and over the capacitors to the comparators
    set x [dict get $channel EN]
    core_wire met4 $x 0.3 $x $en_track
    core_pin ports EN 3 met4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
    lassign [core_drop xlatch EN] px py
    core_wire met3 $x $py $px $py
    core_via3 $x $py
    core_via3 $x $en_track
    foreach name {xcmp_a xcmp_b} {
        lassign [core_drop $name EN 0.45] px py
        core_wire met4 $px $py $px $en_track
        core_via3 $px $en_track
    }
    core_wire met3 $x $en_track $px $en_track

    # comparator outputs, under each comparator and down across the strap to the latch
    foreach {name port} {xcmp_a CMPA xcmp_b CMPB} {
        lassign [core_drop $name OUT -0.45] x y
        core_wire met4 $x $y $x $out_track
        core_via3 $x $out_track
        lassign [core_drop xlatch $port 0.45] lx ly
        core_wire met3 $x $out_track $lx $out_track
        core_via3 $lx $out_track
        core_wire met4 $lx $ly $lx $out_track
    }

    # charging current out of the left edge, beside ramp A's steering switch
    lassign [core_drop xlatch ICHG] x y
    core_wire met3 $x $y $x $ichg_track
    core_wire met3 0.3 $ichg_track $x $ichg_track
    core_pin ports ICHG 8 met3 0 [expr {$ichg_track - 0.3}] 1 [expr {$ichg_track + 0.3}]

    # test and clock ports, down the side channels to the bottom edge
    foreach {port index} {TEST 4 PHASE 5 CLK 11 TNODE 12} {
        set x [dict get $channel $port]
        lassign [core_drop xlatch $port] px py
        core_wire met3 $px $py $x $py
        core_via3 $x $py
        core_wire met4 $x 0.3 $x $py
        core_pin ports $port $index met4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
    }

    # supply ports on the left trunks
    core_pin ports VSS 2 met4 0 0 2.9 1
    core_pin ports VDD 1 met4 3.3 0 6.2 1

    return $ports
}
