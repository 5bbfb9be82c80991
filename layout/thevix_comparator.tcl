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
}

proc thevix_comparator {} {
    load thevix_comparator -silent

    set width 17.7
    set top 7.8

    # rails and taps
    rect metal1 0 0 $width 0.6
    rect psubdiff 0.13 0.13 [expr {$width - 0.13}] 0.47
    rect psubdiffcont 0.3 0.215 [expr {$width - 0.3}] 0.385
    rect locali 0.2 0.13 [expr {$width - 0.2}] 0.47
    rect viali 0.3 0.215 [expr {$width - 0.3}] 0.385
    rect nwell 0 2.0 $width 7.85
    rect metal1 0 7.2 $width $top
    rect nsubdiff 0.2 7.33 [expr {$width - 0.2}] 7.67
    rect nsubdiffcont 0.4 7.415 [expr {$width - 0.4}] 7.585
    rect locali 0.3 7.33 [expr {$width - 0.3}] 7.67
    rect viali 0.4 7.415 [expr {$width - 0.4}] 7.585

    # tail and gain-stage source
    # one row of pb fingers, two of xtail at each end and xsource in the middle, so the 2 to 1
    # current ratio that sets the trip point is common-centroid
    comparator::mos xtail_source sky130_fd_pr__pfet_01v8 1.2 2.6 w 4 l 1 nf 6 topc 0 botc 1
    set array [comparator::columns 1.2 1 6]
    rect metal1 1.51 2.165 8.92 2.395
    foreach k {0 2 4 6} {
        comparator::column [lindex $array $k] 6.6 7.2
    }

    # input pair
    # ABBA in one diffusion, xinp outside. The dummies stand apart, because LVS drops a dummy only
    # when all its terminals are on one net.
    comparator::mos xpair sky130_fd_pr__pfet_01v8_lvt 10.7 3.6 w 2 l 0.35 nf 4 topc 1 botc 0
    comparator::mos xdummy_left sky130_fd_pr__pfet_01v8_lvt 9.5 3.6 w 2 l 0.35 nf 1 topc 1 botc 0
    comparator::mos xdummy_right sky130_fd_pr__pfet_01v8_lvt 13.82 3.6 w 2 l 0.35 nf 1 topc 1 botc 0
    set pair [comparator::columns 10.7 0.35 4]
    set finger [comparator::gates 10.7 0.35 4]
    foreach x {9.5 13.82} {
        set gate [lindex [comparator::gates $x 0.35 1] 0]
        comparator::column $gate 5.805 7.2
        foreach side [comparator::columns $x 0.35 1] {
            comparator::via $side 5.42
            rect metal2 [expr {$side - 0.13}] 5.42 [expr {$side + 0.13}] 7.5
            comparator::via $side 7.5
        }
    }
    set inn [lindex $pair 2]
    rect metal1 [expr {[lindex $finger 1] - 0.155}] 5.805 [expr {[lindex $finger 2] + 0.155}] 6.035
    rect metal1 [expr {$inn - 0.13}] 5.805 [expr {$inn + 0.13}] 6.94
    comparator::via $inn 6.78
    rect metal2 [expr {$inn - 0.13}] 6.62 [expr {$inn + 0.13}] 7.2
    set inp [lindex $finger 0]
    foreach x [list [lindex $finger 0] [lindex $finger 3]] {
        rect metal1 [expr {$x - 0.155}] 5.805 [expr {$x + 0.155}] 6.48
        comparator::via $x 6.30
    }
    rect metal2 [lindex $finger 0] 6.15 [lindex $finger 3] 6.45
    rect metal2 [expr {$inp - 0.13}] 6.15 [expr {$inp + 0.13}] 7.2

    # hold device and output inverter
    comparator::mos xhold sky130_fd_pr__pfet_01v8 15.1 2.69 w 0.42 l 0.15 topc 0 botc 1
    comparator::mos xoutp sky130_fd_pr__pfet_01v8 16.1 3.3 w 1 l 0.15 topc 0 botc 1
    comparator::mos xoutn sky130_fd_pr__nfet_01v8 16.1 1.0 w 0.5 l 0.15 topc 1 botc 0
    set hold [comparator::columns 15.1 0.15 1]
    set holdgate [lindex [comparator::gates 15.1 0.15 1] 0]
    set output [comparator::columns 16.1 0.15 1]
    set outputgate [lindex [comparator::gates 16.1 0.15 1] 0]
    set out 17.3
    comparator::column [lindex $hold 1] 2.69 7.2
    comparator::column [lindex $output 0] 3.3 7.2

    # nmos mirror and gain device
    # all three drawn alike with the drain on the right, under the pair columns they connect to
    set nmos [list [lindex $pair 0] [lindex $pair 2] [lindex $pair 4]]
    foreach instance {xdiode xmirror xgain} x $nmos {
        comparator::mos $instance sky130_fd_pr__nfet_01v8_lvt [expr {$x - 0.415}] 1.0 w 0.42 l 0.25 topc 1 botc 0
        comparator::column [expr {$x - 0.27}] 0.6 1.0
    }
    comparator::column [lindex $output 0] 0.6 1.0

    # mirror
    set x [lindex $pair 0]
    comparator::column $x 1.58 3.6
    rect metal1 [expr {$x + 0.005}] 1.2 [expr {$x + 0.385}] 1.81
    rect metal1 [expr {$x - 0.145}] 1.58 [expr {[lindex $pair 2] + 0.145}] 1.81
    rect metal2 [expr {$x - 0.13}] 4.6 [expr {[lindex $pair 4] + 0.13}] 4.9
    comparator::via $x 4.75
    comparator::via [lindex $pair 4] 4.75

    # tail
    rect metal2 [expr {[lindex $array 1] - 0.13}] 3.8 [expr {[lindex $pair 3] + 0.13}] 4.1
    foreach x [list [lindex $array 1] [lindex $array 5] [lindex $pair 1] [lindex $pair 3]] {
        comparator::via $x 3.95
    }

    # first
    set x [lindex $pair 2]
    comparator::column $x 1.97 3.6
    rect metal1 [expr {$x - 0.115}] 1.97 [expr {[lindex $pair 4] + 0.115}] 2.29
    comparator::column [lindex $pair 4] 1.58 2.29
    comparator::via [expr {$x + 0.27}] 1.21
    comparator::via [expr {$x + 0.27}] 2.13
    rect metal2 [expr {$x + 0.14}] 1.21 [expr {$x + 0.40}] 2.13

    # second
    rect metal2 [expr {[lindex $array 3] - 0.13}] 2.75 [expr {$outputgate + 0.13}] 3.05
    foreach x [list [lindex $array 3] [lindex $hold 0]] {
        comparator::via $x 2.9
    }
    rect metal1 [expr {$outputgate - 0.145}] 2.74 [expr {$outputgate + 0.145}] 3.095
    comparator::via $outputgate 2.9
    set x [expr {[lindex $pair 4] + 0.27}]
    comparator::via $x 1.21
    rect metal2 [expr {$x - 0.13}] 1.21 [expr {$x + 0.13}] 2.04
    rect metal2 [expr {$x - 0.13}] 1.78 [expr {$x + 0.395}] 2.04
    comparator::via [expr {$x + 0.235}] 1.91 x
    rect metal1 [expr {$x + 0.075}] 1.78 [expr {$outputgate + 0.115}] 2.04
    comparator::column $outputgate 1.66 3.095

    # output
    set x [lindex $output 1]
    comparator::column $x 4.3 6.86
    rect metal1 [expr {$x - 0.115}] 6.6 [expr {$out + 0.115}] 6.86
    comparator::column $out 0.74 6.86
    comparator::column $x 0.74 1.0
    rect metal1 [expr {$x - 0.115}] 0.74 [expr {$out + 0.115}] 0.97
    comparator::via $out 1.04

    # enable
    rect metal1 [expr {$holdgate - 0.16}] 2.2 [expr {$holdgate + 0.16}] 2.485
    comparator::via $holdgate 2.33 x
    rect metal2 [expr {$holdgate - 0.13}] 0.74 [expr {$holdgate + 0.13}] 2.33

    # bias input
    rect metal1 0.2 2.165 1.8 2.395
    comparator::via 0.44 2.28 x

    # ports
    set ports {}
    foreach {name index x y} [list INP 4 $inp 7.5 INN 5 $inn 7.5 PB 6 0.44 2.28 EN 3 $holdgate 1.04 OUT 7 $out 1.04] {
        set box [lmap value [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]] {
            format %.3f $value
        }]
        pin $name $index metal2 {*}$box
        dict set ports $name [list metal2 {*}$box]
    }
    foreach {name index y} {VDD 1 7.2 VSS 2 0} {
        foreach x [dict get {VDD {3.4 7.4 15.0} VSS {3.4 7.4 12.0}} $name] {
            comparator::railpad $x $y
        }
        set box [list 3.4 $y 4.0 [expr {$y + 0.6}]]
        pin $name $index metal2 {*}$box
        dict set ports $name [list metal2 {*}$box]
    }
    return $ports
}
