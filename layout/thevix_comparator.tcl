namespace eval comparator {
    # place puts the generator's lower-left corner (n-well edge of a pfet, poly end of an nfet) on x y,
    # so mos takes the lower-left corner of the diffusion instead
    proc mos {instance device x y args} {
        set options [dict create botc 1 {*}$args]
        if {[string match *pfet* $device]} {
            set x [expr {$x - 0.18}]
            set y [expr {$y - ([dict get $options botc] ? 0.5 : 0.31)}]
        } else {
            set y [expr {$y - 0.13}]
        }
        place $instance $device $x $y {*}$args guard 0
    }

    # via1 with the extra metal overlap along y (or x)
    proc via {x y {along y}} {
        if {$along eq "y"} {
            set dx 0.13
            set dy 0.16
        } else {
            set dx 0.16
            set dy 0.13
        }
        rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # a 0.6 um met2 pad on a rail, with its vias
    proc railpad {x y} {
        rect metal2 $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect via1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }

    # centres of the diffusion columns and of the gates of a device whose diffusion starts at x
    proc columns {x l nf} {
        set centres {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend centres [expr {$x + 0.145 + ($l + 0.29) * $k}]
        }
        return $centres
    }

    proc gates {x l nf} {
        set centres {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend centres [expr {$x + 0.29 + $l / 2.0 + ($l + 0.29) * $k}]
        }
        return $centres
    }

    proc column {x y1 y2} {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }

    proc wire {x1 y1 x2 y2} {
        rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
            [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
    }
}

proc thevix_comparator {} {
    load thevix_comparator -silent

    set width 19.8
    set top 13.3
    set rail [expr {$top - 0.6}]

    # rails and taps
    rect metal1 0 0 $width 0.6
    rect psubdiff 0.13 0.13 [expr {$width - 0.13}] 0.47
    rect psubdiffcont 0.3 0.215 [expr {$width - 0.3}] 0.385
    rect locali 0.2 0.13 [expr {$width - 0.2}] 0.47
    rect viali 0.3 0.215 [expr {$width - 0.3}] 0.385
    rect nwell 0 3.7 $width [expr {$top + 0.05}]
    rect metal1 0 $rail $width $top
    rect nsubdiff 0.2 [expr {$rail + 0.13}] [expr {$width - 0.2}] [expr {$top - 0.13}]
    rect nsubdiffcont 0.4 [expr {$rail + 0.215}] [expr {$width - 0.4}] [expr {$top - 0.215}]
    rect locali 0.3 [expr {$rail + 0.13}] [expr {$width - 0.3}] [expr {$top - 0.13}]
    rect viali 0.4 [expr {$rail + 0.215}] [expr {$width - 0.4}] [expr {$top - 0.215}]

    # input pair
    # ABBAABBAABBA in one diffusion with xinp at both ends, so both halves have their centroid in the
    # middle. The dummies stand apart, because LVS drops a dummy only when all its terminals are on one net.
    set px 2.5
    set py 4.0
    comparator::mos xpair sky130_fd_pr__pfet_01v8_lvt $px $py w 2 l 0.5 nf 12 topc 1 botc 0
    set pair [comparator::columns $px 0.5 12]
    set finger [comparator::gates $px 0.5 12]
    set left [expr {$px - 0.27 - 1.08}]
    set right [expr {$px + 9.77 + 0.27}]
    comparator::mos xdummy_left sky130_fd_pr__pfet_01v8_lvt $left $py w 2 l 0.5 nf 1 topc 1 botc 0
    comparator::mos xdummy_right sky130_fd_pr__pfet_01v8_lvt $right $py w 2 l 0.5 nf 1 topc 1 botc 0
    foreach x [list $left $right] {
        set middle [lindex [comparator::gates $x 0.5 1] 0]
        lassign [comparator::columns $x 0.5 1] column_left column_right
        comparator::column $middle 6.205 $rail
        comparator::via $column_left 5.0
        comparator::via $column_right 5.0
        comparator::wire $column_left 5.0 $column_right 5.0
        set outer [expr {$x == $left ? $column_left : $column_right}]
        comparator::wire $outer 5.0 $outer 6.8
        comparator::via $outer 6.8
        rect metal1 [expr {min($middle, $outer) - 0.13}] 6.64 [expr {max($middle, $outer) + 0.13}] 6.96
    }

    # gate lines, each run of neighbouring fingers joined on its contacts, inn below inp
    set lines {INP 7.4 INN 6.8}
    foreach {net fingers} {INP {0 3 4 7 8 11} INN {1 2 5 6 9 10}} {
        set runs {}
        foreach k $fingers {
            if {[llength $runs] && [lindex $runs end 1] == $k - 1} {
                lset runs end 1 $k
            } else {
                lappend runs [list $k $k]
            }
        }
        set y [dict get $lines $net]
        set taps {}
        foreach run $runs {
            lassign $run first last
            set x1 [lindex $finger $first]
            set x2 [lindex $finger $last]
            set x [expr {($x1 + $x2) / 2.0}]
            rect metal1 [expr {$x1 - 0.23}] 6.205 [expr {$x2 + 0.23}] 6.435
            comparator::column $x 6.205 $y
            comparator::via $x $y
            lappend taps $x
        }
        comparator::wire [lindex $taps 0] $y [lindex $taps end] $y
    }

    # tail, a strap over the pair and a riser past the end of the gate lines
    set strap 5.0
    foreach k {1 3 5 7 9 11} {
        comparator::via [lindex $pair $k] $strap
    }
    set riser [expr {[lindex $finger 11] + 0.42}]
    comparator::wire [lindex $pair 1] $strap $riser $strap

    # tail and gain-stage source
    # one row of pb fingers, two of xtail at each end and xsource in the middle, so the 2 to 1
    # current ratio that sets the trip point is common-centroid
    set tx 4.5
    set ty 8.3
    comparator::mos xtail_source sky130_fd_pr__pfet_01v8 $tx $ty w 4 l 1 nf 6 topc 0 botc 1
    set array [comparator::columns $tx 1 6]
    set bias [comparator::gates $tx 1 6]
    rect metal1 [expr {[lindex $bias 0] - 0.5}] 7.865 [expr {[lindex $bias 5] + 0.5}] 8.095
    foreach k {0 2 4 6} {
        comparator::column [lindex $array $k] 12.3 $rail
    }
    set low 8.8
    foreach k {1 5} {
        comparator::via [lindex $array $k] $low
    }
    comparator::wire $riser $strap $riser $low
    comparator::wire [lindex $array 1] $low $riser $low

    # nmos mirror and gain device
    # all three drawn alike, source on the left, drain on the right, gate contact on top
    set ny 1.0
    set gatey 2.0
    foreach instance {xdiode xmirror xgain} x {2.0 4.0 6.0} {
        comparator::mos $instance sky130_fd_pr__nfet_01v8_lvt $x $ny w 0.84 l 0.84 topc 1 botc 0
        comparator::column [expr {$x + 0.145}] 0.6 $ny
        set gate($instance) [lindex [comparator::gates $x 0.84 1] 0]
        set drain($instance) [lindex [comparator::columns $x 0.84 1] 1]
    }

    # mirror, the pair's outer column straight down to the diode, the others by a strap under the pair
    set mirror 3.3
    foreach k {4 8 12} {
        comparator::column [lindex $pair $k] [expr {$mirror - 0.16}] $py
        comparator::via [lindex $pair $k] $mirror
    }
    comparator::via [lindex $pair 0] $mirror
    comparator::wire [lindex $pair 0] $mirror [lindex $pair 12] $mirror
    rect metal1 [expr {$gate(xdiode) - 0.4}] $gatey [expr {$gate(xmirror) + 0.4}] [expr {$gatey + 0.23}]
    comparator::column $drain(xdiode) 1.7 [expr {$gatey + 0.23}]
    comparator::column [lindex $pair 0] $gatey $py

    # first
    # the mirror's drain is taken up in met2, because its own gate contact leaves no room beside it
    set first 2.7
    foreach k {2 6 10} {
        comparator::column [lindex $pair $k] [expr {$first - 0.115}] $py
    }
    rect metal1 [expr {[lindex $pair 2] - 0.115}] [expr {$first - 0.115}] [expr {[lindex $pair 10] + 0.115}] \
        [expr {$first + 0.115}]
    comparator::column $gate(xgain) [expr {$gatey + 0.2}] $first
    comparator::via $drain(xmirror) 1.42
    comparator::wire $drain(xmirror) 1.42 $drain(xmirror) $first
    comparator::via $drain(xmirror) $first

    # hold device and output inverter
    set hx 14.0
    set ox 16.0
    set nx 17.8
    comparator::mos xhold sky130_fd_pr__pfet_01v8 $hx 11.6 w 0.42 l 0.15 topc 0 botc 1
    comparator::mos xoutp sky130_fd_pr__pfet_01v8 $ox 11.0 w 1 l 0.15 topc 0 botc 1
    comparator::mos xoutn sky130_fd_pr__nfet_01v8 $nx $ny w 0.5 l 0.15 topc 1 botc 0
    lassign [comparator::columns $hx 0.15 1] hold_drain hold_source
    lassign [comparator::gates $hx 0.15 1] hold_gate
    lassign [comparator::columns $ox 0.15 1] outp_source outp_drain
    lassign [comparator::gates $ox 0.15 1] outp_gate
    lassign [comparator::columns $nx 0.15 1] outn_source outn_drain
    lassign [comparator::gates $nx 0.15 1] outn_gate
    comparator::column $hold_source 12.0 $rail
    comparator::column $outp_source 12.0 $rail
    comparator::column $outn_source 0.6 $ny

    # second, from the gain device under the loads to a riser right of the pair, then to the inverter,
    # the hold device and the middle column of the tail device
    set second 1.42
    set down 15.3
    set high 11.0
    comparator::via $drain(xgain) $second
    comparator::wire $drain(xgain) $second $down $second
    comparator::column $outn_gate 1.66 2.46
    comparator::via $outn_gate 2.3
    comparator::wire $down 2.3 $outn_gate 2.3
    comparator::wire $down $second $down $high
    comparator::via [lindex $array 3] $high
    comparator::wire [lindex $array 3] $high $outp_gate $high
    comparator::via $outp_gate 10.68
    comparator::wire $outp_gate 10.68 $outp_gate $high
    comparator::via $hold_drain 11.8
    comparator::wire $hold_drain $high $hold_drain 11.8

    # output
    set out 19.3
    comparator::column $outp_drain 12.0 12.45
    rect metal1 [expr {$outp_drain - 0.115}] 12.2 [expr {$out + 0.115}] 12.45
    comparator::column $out 0.74 12.45
    comparator::column $outn_drain 0.74 $ny
    rect metal1 [expr {$outn_drain - 0.115}] 0.74 [expr {$out + 0.115}] 0.97
    comparator::via $out 1.6

    # enable
    comparator::column $hold_gate 9.8 11.2
    comparator::via $hold_gate 9.8

    # bias input
    set pbx 3.8
    rect metal1 [expr {$pbx - 0.13}] 7.865 [lindex $bias 0] 8.095
    comparator::via $pbx 7.98 x

    # ports
    set ports {}
    set inp [lindex $finger 8]
    set inn [expr {([lindex $finger 5] + [lindex $finger 6]) / 2.0}]
    foreach {name index x y} [list INP 4 $inp [dict get $lines INP] INN 5 $inn [dict get $lines INN] \
                                   PB 6 $pbx 7.98 EN 3 $hold_gate 9.8 OUT 7 $out 1.6] {
        set box [lmap value [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]] {
            format %.3f $value
        }]
        pin $name $index metal2 {*}$box
        dict set ports $name [list metal2 {*}$box]
    }
    # both supply ports at the left end, clear of the PB riser and the latch outputs that the core runs past the cell
    foreach {name index y pad} [list VDD 1 $rail 0.6 VSS 2 0 0.6] {
        foreach x [dict get {VDD {0.6 3.4 8.0 17.0} VSS {0.6 3.4 8.0 12.0 16.0}} $name] {
            comparator::railpad $x $y
        }
        set box [list $pad $y [expr {$pad + 0.6}] [expr {$y + 0.6}]]
        pin $name $index metal2 {*}$box
        dict set ports $name [list metal2 {*}$box]
    }
    return $ports
}
