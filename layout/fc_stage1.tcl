# fc_stage1: folded cascode first stage

# Heights are given as d, the distance from the centre line y = 26. The p half
# (fp, o1p) is drawn above it, and the n half is its reflection.
set stage1_centre 26.0
set stage1_side 1

proc stage1_y {d} {
    global stage1_centre stage1_side
    return [expr {$stage1_centre + $stage1_side * $d}]
}

proc stage1_rect {layer x1 d1 x2 d2} {
    set ya [stage1_y $d1]
    set yb [stage1_y $d2]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc stage1_via {from to x d} {
    via $from $to $x [stage1_y $d]
}

# via1 on a 0.23 um source/drain stripe
proc stage1_cut {x d} {
    set y [stage1_y $d]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A generated device with its lower-left corner at (x, d), turned a quarter
# if asked. In the n half it is flipped, so its far edge lands at -d.
proc stage1_device {name generator x d turn args} {
    global stage1_centre stage1_side
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$turn} {
        rotate 90
    }
    set bounds [box values]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * [cif scale out]}]
    if {$stage1_side < 0} {
        upsidedown
        set y [expr {$stage1_centre - $d - $height}]
    } else {
        set y [expr {$stage1_centre + $d}]
    }
    move to [um $x] [um $y]
    select clear
}

proc stage1_tap {type x1 y1 x2 y2} {
    rect ${type}diff $x1 $y1 $x2 $y2
    rect ${type}diffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc stage1_half {side} {
    global stage1_side
    set stage1_side $side
    set index [expr {$side > 0 ? 1 : 2}]

    # top sources, controlled share and cascode
    stage1_device XMF$index sky130_fd_pr__pfet_01v8 17.0 1.5 0 w 5 l 0.5 nf 6 guard 0
    stage1_device XMC$index sky130_fd_pr__pfet_01v8 23.5 1.5 0 w 5 l 0.2 nf 4 guard 0
    stage1_device XMP$index sky130_fd_pr__pfet_01v8 27.2 1.5 0 w 5 l 0.2 nf 4 guard 0

    # gate bars, joined round the outside where contacts alternate
    stage1_rect metal1 16.25 1.565 21.9 1.795
    stage1_via metal1 metal3 16.5 1.68
    foreach {link right} {22.7 25.69 26.4 29.39} {
        stage1_rect metal1 $link 1.565 $right 1.795
        stage1_rect metal1 $link 7.205 $right 7.435
        stage1_rect metal1 $link 1.565 [expr {$link + 0.5}] 7.435
        stage1_via metal1 metal3 [expr {$link + 0.25}] 1.68
    }

    # vdd on the top sources
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {17.325 + 0.79 * $k}]
        stage1_cut $x [expr {$k % 2 ? 3.5 : 2.5}]
    }
    stage1_rect metal2 17.195 0 22.195 2.66

    # fold node, from the pair drains to the cascode source
    set drains [expr {$side > 0 ? {9.525 14.265} : {11.105 12.685}}]
    foreach x [concat $drains 24.315 25.295 27.525 28.505 29.485] {
        stage1_cut $x [expr {$x < 16 ? 1.5 : 3.5}]
    }
    stage1_rect metal2 [expr {[lindex $drains 0] - 0.13}] 1.3 15.6 1.7
    stage1_rect metal2 15.2 1.3 15.6 3.7
    stage1_rect metal2 15.2 3.3 29.615 3.7

    # degeneration node up to the resistors
    foreach x {23.825 24.805 25.785} {
        stage1_cut $x 6.7
    }
    stage1_rect metal2 23.695 6.54 25.915 7.8
    stage1_rect metal2 2.3 7.4 25.915 7.8
    stage1_rect metal2 2.3 7.4 2.9 9.06
    stage1_cut 2.6 8.9

    # degeneration resistors, two in parallel
    stage1_device XRS$index sky130_fd_pr__res_high_po_1p41 1.5 8.4 1 l 42.3 nx 2 guard 0
    stage1_rect metal1 1.53 8.45 3.635 11.65
    stage1_rect metal1 45.825 8.45 47.93 11.65
    stage1_cut 46.9 8.9
    stage1_rect metal2 46.5 0 47.3 9.06

    # output, cascode drain to sink drain
    foreach x {28.015 28.995} {
        stage1_cut $x 5.5
    }
    stage1_rect metal2 27.885 5.34 29.125 5.66
    stage1_rect metal2 28.305 5.34 28.565 16.66
    stage1_cut 28.435 16.5
    stage1_rect metal2 28.305 12.8 49.5 13.2
    set output [expr {$side > 0 ? "o1p" : "o1n"}]
    set ya [stage1_y 12.5]
    set yb [stage1_y 13.5]
    pin $output metal2 48.5 [expr {min($ya, $yb)}] 49.5 [expr {max($ya, $yb)}]

    # cascoded sink
    stage1_device XMS$index sky130_fd_pr__nfet_01v8 21.9 15.5 0 w 7.05 l 2 nf 2 guard 0
    stage1_device XMN$index sky130_fd_pr__nfet_01v8 27.5 15.5 0 w 5 l 0.5 nf 2 guard 0
    foreach x {24.335 27.645 29.225} {
        stage1_cut $x 18.5
    }
    stage1_rect metal2 24.205 18.3 29.355 18.7
    foreach x {22.045 26.625} {
        stage1_cut $x 21.5
    }
    stage1_rect metal2 21.915 21.34 26.755 26.0

    # sink gates: vbn runs left to the tail's line, vcn up its own
    stage1_rect metal1 20.95 15.55 26.46 15.78
    stage1_via metal1 metal2 21.2 15.665
    stage1_rect metal2 4.09 15.465 21.45 15.865
    stage1_via metal2 metal3 4.34 15.665
    stage1_rect metal1 27.81 15.55 30.55 15.78
    stage1_via metal1 metal3 30.3 15.665

    # vss rail
    stage1_rect metal1 0 24.0 49.5 26.0
    stage1_rect metal2 0 24.0 49.5 26.0
    stage1_rect via1 0.2 24.2 49.3 25.8
    set ya [stage1_y 24.6]
    set yb [stage1_y 25.4]
    stage1_tap psub 0.3 [expr {min($ya, $yb)}] 49.2 [expr {max($ya, $yb)}]
}

proc draw_fc_stage1 {} {
    global stage1_side
    stage1_half 1
    stage1_half -1
    set stage1_side 1

    # vdd rail over the n-tap, one well for both halves
    rect nwell 16.8 18.5 30.0 33.5
    stage1_tap nsub 17.0 25.6 29.8 26.4
    rect metal1 16.3 25.0 49.5 27.0
    rect metal2 16.3 25.0 49.5 27.0
    rect via1 16.5 25.2 49.3 26.8

    # substrate tap down the left edge
    stage1_tap psub 0.35 0.6 0.95 51.4
    rect metal1 0.2 0 1.1 52.0

    # power-down pull on the tail
    stage1_device XMPD sky130_fd_pr__nfet_01v8 1.25 -0.63 0 w 1 l 0.15 nf 1 guard 0 botc 0
    stage1_rect metal1 1.1 -0.3 1.35 0.3
    stage1_rect metal1 1.9 -0.3 2.35 0.3
    stage1_rect metal1 1.47 0.66 1.76 1.6
    stage1_via metal1 metal3 1.615 1.5

    # tail source, with a substrate tap between it and the pair
    stage1_device XMT sky130_fd_pr__nfet_01v8 2.26 -5.44 0 w 10 l 1 nf 3 guard 0
    stage1_rect metal1 2.57 5.16 6.11 5.39
    stage1_rect metal1 4.09 5.16 4.59 6.0
    stage1_via metal1 metal3 4.34 5.75
    stage1_tap psub 6.76 23.2 7.36 28.8
    rect metal1 6.76 23.2 7.36 28.8
    foreach d {2.5 -2.5} {
        foreach x {0.65 3.695 6.275 7.06} {
            stage1_cut $x $d
        }
        stage1_rect metal2 0.4 [expr {$d - 0.2}] 7.19 [expr {$d + 0.2}]
    }

    # Input pair, D AA BBBB AA D, every end diffusion on the tail. The dummies'
    # gates go to the tail too, so LVS drops them as shorted.
    stage1_device XM12 sky130_fd_pr__nfet_01v8_lvt 7.8 -2.94 0 w 5 l 0.5 nf 10 guard 0
    foreach x {2.405 4.985 7.945 8.735 10.315 11.895 13.475 15.055 15.845} {
        stage1_cut $x 0
    }
    stage1_rect metal2 2.275 -0.2 15.975 0.2
    stage1_rect metal1 7.83 -2.89 8.57 -2.66
    stage1_rect metal1 7.83 -2.89 8.06 -2.5
    stage1_rect metal1 15.22 -2.89 15.96 -2.66
    stage1_rect metal1 15.73 -2.89 15.96 -2.5

    # pair gates: vip from the top, vin from the bottom
    foreach x {8.9 13.64} {
        stage1_rect metal1 $x 2.66 [expr {$x + 1.25}] 4.75
        stage1_cut [expr {$x + 0.625}] 4.5
    }
    stage1_rect metal2 0 4.3 14.395 4.7
    pin vip metal2 0 30.0 1.0 31.0
    stage1_rect metal1 10.48 -4.75 13.31 -2.66
    stage1_cut 11.895 -4.5
    stage1_rect metal2 0 -4.7 12.025 -4.3
    pin vin metal2 0 21.0 1.0 22.0

    # bias lines to the edge pads
    rect metal3 1.415 27.5 1.815 52.0
    rect metal3 4.14 10.035 4.54 52.0
    rect metal3 16.3 24.02 16.7 52.0
    rect metal3 22.75 0 23.15 27.98
    rect metal3 26.45 24.02 26.85 52.0
    rect metal3 30.1 10.035 30.5 52.0
    pin pd metal3 1.115 51.0 2.115 52.0
    pin vbn metal3 3.84 51.0 4.84 52.0
    pin pdb metal3 8.5 51.0 9.5 52.0
    pin vbp metal3 16.0 51.0 17.0 52.0
    pin vcp metal3 26.15 51.0 27.15 52.0
    pin vcn metal3 29.8 51.0 30.8 52.0
    pin cmc metal3 22.45 0 23.45 1.0

    # supply pins
    pin vdd metal2 47.5 25.0 49.5 27.0
    pin vss metal2 0 50.0 2.0 52.0
    pin vss metal2 0 0 2.0 2.0
}
