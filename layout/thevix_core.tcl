proc core_box {rect} {
    lassign $rect x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

# a block's port pad in core coordinates
proc core_pad {block port} {
    global pads core_origin core_cell
    set cell $core_cell($block)
    if {![dict exists $pads $cell $port]} {
        error "$cell has no pad $port"
    }
    lassign [dict get $pads $cell $port] layer x1 y1 x2 y2
    if {$layer ne "met2"} {
        error "$cell pad $port is on $layer, not met2"
    }
    lassign $core_origin($block) x y
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc core_centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# straight wire of a given width along a centre line, squared off past its ends
proc core_wire {layer x1 y1 x2 y2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc core_via3 {x y} {
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect met4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2 onto a block pad with its met3 landing
# magic cannot stack via3 on via2 in one cell, so a rising wire gets its via3 beside the pad, rise um away
proc core_drop {block port {rise 0}} {
    lassign [core_centre [core_pad $block $port]] x y
    set top [expr {$y + $rise}]
    rect met3 [expr {$x - 0.3}] [expr {min($y, $top) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $top) + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$rise != 0} {
        core_via3 $x $top
    }
    return [list $x $y]
}

# a power strap's vias onto one block pad, as many cuts as the overlap holds
proc core_tap {block port y1 y2} {
    lassign [core_pad $block $port] x1 p1 x2 p2
    set low [expr {max($y1, $p1) + 0.05}]
    set high [expr {min($y2, $p2) - 0.05}]
    if {$high - $low < 0.28} {
        error "$block pad $port misses its strap"
    }
    rect via2 [expr {$x1 + 0.05}] $low [expr {$x2 - 0.05}] $high
}

# a core port, kept for the returned dict
proc core_pin {ports name index layer x1 y1 x2 y2} {
    upvar $ports found
    pin $name $index $layer $x1 $y1 $x2 $y2
    dict set found $name [list $layer $x1 $y1 $x2 $y2]
}

proc thevix_core {} {
    global pads core_origin core_cell

    # floorplan
    set core_width 100.0
    set core_height 91.9
    set core_cell(xcmp_a) thevix_comparator
    set core_cell(xcmp_b) thevix_comparator
    set core_cell(xlatch) thevix_latch
    set core_origin(xlatch) {10 3}
    set core_origin(xcmp_a) {29 73.5}
    set core_origin(xcmp_b) {51 73.5}
    set capacitor(xcap_a) {25 46.5}
    set capacitor(xcap_b) {51 46.5}
    set ramp_track 70.95

    load thevix_core -silent
    set ports {}

    # ramp capacitors, placed by the lower-left corner of the bottom plate
    foreach name {xcap_a xcap_b} {
        lassign $capacitor($name) x y
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y w 22.35 l 22.35
        select cell $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 != [expr {round($x * 200)}] || $y1 != [expr {round($y * 200)}]} {
            error "$name drawn at $x1 $y1, not at $x $y um"
        }
    }

    # blocks, origin at their own 0 0
    foreach name {xlatch xcmp_a xcmp_b} {
        lassign $core_origin($name) x y
        box 0 0 0 0
        getcell $core_cell($name) child 0 0 parent [um $x] [um $y]
        identify $name
    }

    # power trunks, met4 at both sides
    set trunk(VSS) {{0 2.5} {97.5 100}}
    set trunk(VDD) {{3 5.5} {94.5 97}}
    foreach net {VSS VDD} {
        foreach span $trunk($net) {
            lassign $span x1 x2
            rect met4 $x1 0 $x2 $core_height
        }
    }

    # power straps, met3 along every rail and across to the trunks
    set straps {
        VSS xlatch 2.8 4.0
        VDD xlatch 41.8 43.2
        VSS xcmp_a 73.1 74.7
        VDD xcmp_a 86.3 87.9
    }
    foreach {net block y1 y2} $straps {
        rect met3 0 $y1 $core_width $y2
        foreach span $trunk($net) {
            lassign $span x1 x2
            rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        core_tap $block $net $y1 $y2
        if {$block eq "xcmp_a"} {
            core_tap xcmp_b $net $y1 $y2
        }
    }

    # bottom plates, one VSS strap under both capacitors
    set plate_bottom [lindex $capacitor(xcap_a) 1]
    set strap_low [expr {$plate_bottom - 2.5}]
    set strap_high [expr {$plate_bottom + 0.1}]
    rect met3 0 $strap_low $core_width $strap_high
    foreach span $trunk(VSS) {
        lassign $span x1 x2
        rect via3 [expr {$x1 + 0.1}] [expr {$strap_low + 0.1}] [expr {$x2 - 0.1}] [expr {$strap_high - 0.2}]
    }

    # ramps, met4 straight down from each top plate to its switches, up past the plate and across to its comparator
    foreach {cap net comparator index} {xcap_a RAMPA xcmp_a 9 xcap_b RAMPB xcmp_b 10} {
        lassign [core_drop xlatch $net 0.45] x low
        lassign [core_drop $comparator INP -0.45] top_x high
        core_wire met4 $x $low $x $ramp_track
        core_via3 $x $ramp_track
        core_wire met3 $x $ramp_track $top_x $ramp_track
        core_via3 $top_x $ramp_track
        core_wire met4 $top_x $ramp_track $top_x $high
        lassign $capacitor($cap) cx cy
        core_pin ports $net $index met4 [expr {$x - 0.3}] [expr {$cy + 10.4}] [expr {$x + 0.3}] [expr {$cy + 12.4}]
    }

    # threshold, one track above the comparators and equal drops to both
    set vth_track 90.0
    lassign [core_drop xcmp_a INN 0.45] xa ya
    lassign [core_drop xcmp_b INN 0.45] xb yb
    set middle [expr {($xa + $xb) / 2.0}]
    core_wire met4 $xa $ya $xa $vth_track
    core_wire met4 $xb $yb $xb $vth_track
    core_via3 $xa $vth_track
    core_via3 $xb $vth_track
    core_wire met3 $xa $vth_track $xb $vth_track
    core_via3 $middle $vth_track
    core_pin ports VTH 7 met4 [expr {$middle - 0.3}] [expr {$vth_track - 0.3}] [expr {$middle + 0.3}] $core_height

    # bias line along the top edge
    set pb_track 91.4
    core_pin ports PB 6 met3 0 [expr {$pb_track - 0.5}] $core_width $core_height
    foreach block {xcmp_a xcmp_b} {
        lassign [core_drop $block PB 0.45] x y
        core_wire met4 $x $y $x $pb_track
        core_via3 $x $pb_track
    }

    # enable, from the bottom edge up the left channel
    set en_channel 6.8
    set en_track 88.8
    lassign [core_drop xlatch EN] x y
    core_wire met3 $en_channel $y $x $y
    core_via3 $en_channel $y
    core_wire met4 $en_channel 0.3 $en_channel $en_track
    core_wire met3 $en_channel $en_track [lindex [core_centre [core_pad xcmp_b EN]] 0] $en_track
    core_via3 $en_channel $en_track
    foreach block {xcmp_a xcmp_b} {
        lassign [core_drop $block EN 0.45] x y
        core_wire met4 $x $y $x $en_track
        core_via3 $x $en_track
    }
    core_pin ports EN 3 met4 [expr {$en_channel - 0.3}] 0 [expr {$en_channel + 0.3}] 1

    # comparator outputs, down a track under each comparator and a side channel
    set out_track 71.85
    foreach {block port channel} {xcmp_a CMPA 8.3 xcmp_b CMPB 92.5} {
        lassign [core_drop $block OUT -0.45] x y
        core_wire met4 $x $y $x $out_track
        core_via3 $x $out_track
        core_wire met3 $x $out_track $channel $out_track
        core_via3 $channel $out_track
        lassign [core_drop xlatch $port] lx ly
        core_wire met4 $channel $ly $channel $out_track
        core_via3 $channel $ly
        core_wire met3 $channel $ly $lx $ly
    }

    # charging current to the right edge
    lassign [core_drop xlatch ICHG] x y
    core_wire met3 $x $y $core_width $y
    core_pin ports ICHG 8 met3 [expr {$core_width - 1}] [expr {$y - 0.3}] $core_width [expr {$y + 0.3}]

    # test and clock ports straight down to the bottom edge
    foreach {port index} {TEST 4 PHASE 5 CLK 11 TNODE 12} {
        lassign [core_drop xlatch $port -0.45] x y
        core_wire met4 $x 0.3 $x $y
        core_pin ports $port $index met4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
    }

    # supply ports on the trunks
    core_pin ports VDD 1 met4 3 0 5.5 1
    core_pin ports VSS 2 met4 0 0 2.5 1

    return $ports
}
