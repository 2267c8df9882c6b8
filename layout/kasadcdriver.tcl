# kasadcdriver: drawn cells; the cell named by the environment's CELL is written as CELL.gds
# into the current folder

# drawing helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A rectangle whose heights pass through a block's reflection proc, map
proc mapped_rect {map layer x1 y1 x2 y2} {
    set ya [$map $y1]
    set yb [$map $y2]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# A generated device, centred on (x, y). Each generator draws its device
# centred on the origin of its own cell, so centring the bounding box does it.
proc device {name generator x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set scale [cif scale out]
    move [um [expr {$x - $cx * $scale}]] [um [expr {$y - $cy * $scale}]]
    select clear
}

# Move the selection so that the lower-left of its bounding box lands on (x, y).
proc move_lower_left {x y} {
    set bounds [box values]
    set scale [cif scale out]
    move [um [expr {$x - [lindex $bounds 0] * $scale}]] [um [expr {$y - [lindex $bounds 1] * $scale}]]
    select clear
}

# A generated device with the lower-left of its bounding box at (x, y), after
# the given turns (clockwise 90, sideways).
proc device_at {name generator x y turns args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    foreach turn $turns {
        eval $turn
    }
    move_lower_left $x $y
}

# via stack: cut size and the metal pad around it, per cut layer
array set cut_above {li viali metal1 via1 metal2 via2 metal3 via3 metal4 via4}
array set layer_above {li metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4 metal5}
array set cut_half {viali 0.1 via1 0.15 via2 0.16 via3 0.2 via4 0.6}
array set pad_half {viali 0.2 via1 0.25 via2 0.3 via3 0.35 via4 0.8}

# A via stack from layer "from" up to layer "to", centred on (x, y). With a
# net, its pads in the macro's edge band become shapes of that net's LEF pin.
proc via {from to x y {net ""}} {
    global cut_above layer_above cut_half pad_half
    set layer $from
    while {$layer ne $to} {
        set next $layer_above($layer)
        set cut $cut_above($layer)
        set p $pad_half($cut)
        set c $cut_half($cut)
        foreach pad [list $layer $next] {
            if {$net eq ""} {
                rect $pad [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
            } else {
                band_rect $net $pad [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
            }
        }
        rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        set layer $next
    }
}

# A port label on a drawn shape of the current cell.
# via1 on a 0.23 um source/drain stripe, with its metal1 and metal2 pads
proc stripe_cut {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A PMOS capacitor, gate on one plate and sources, drains and well on vdd,
# placed as the generator's cell at (x, y). The diffusion runs from y + 0.5
# to y + 0.5 + w and the sources and drains sit at x + 0.325 + (l + 0.29) k.
# The gate contacts along each edge are joined by a metal1 bar from x1 to x2,
# the sources and drains by a metal2 bar at mid height from x3 to x4, so that
# the caller only extends them. Returns the bar's height.
proc pmos_cap {name x y w l nf x1 x2 x3 x4} {
    device_at $name sky130_fd_pr__pfet_01v8 $x $y {} w $w l $l nf $nf guard 0 topc 1 botc 1
    foreach bar [list 0.065 [expr {$w + 0.705}]] {
        rect metal1 $x1 [expr {$y + $bar}] $x2 [expr {$y + $bar + 0.23}]
    }
    set mid [expr {$y + 0.5 + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        stripe_cut [expr {$x + 0.325 + ($l + 0.29) * $k}] $mid
    }
    rect metal2 $x3 [expr {$mid - 0.2}] $x4 [expr {$mid + 0.2}]
    return $mid
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# fb_network: both tapped strings in one common-centroid array, with the gain switches

# A metal1 stub along y = row, from x1 to a via1 at x2.
proc fb_network_stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
    via metal1 metal2 $x2 $y
}

# Resistor strip arrays: the dummy strips at the given heights shorted to the guard ring
# on li, so LVS drops them, and the ring tied to the vss rail along the bottom edge
proc strip_array_edges {left right bottom width dummies half tap_pitch} {
    foreach y $dummies {
        rect li [expr {$left + 0.18}] [expr {$y - $half}] [expr {$left + 1.0}] [expr {$y + $half}]
        rect li [expr {$right - 1.0}] [expr {$y - $half}] [expr {$right - 0.18}] [expr {$y + $half}]
    }
    pin vss metal1 0 0 $width 2.0
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.9} {set x [expr {$x + $tap_pitch}]} {
        via li metal1 $x [expr {$bottom + 0.265}]
    }
}

# Heights are given in the p half, below the centre line. The n half is drawn
# from the same numbers, reflected about that line.
set fb_height 44.23
set fb_side 1

proc fb_y {y} {
    global fb_height fb_side
    if {$fb_side > 0} {
        return $y
    }
    return [expr {$fb_height - $y}]
}

proc fb_rect {layer x1 y1 x2 y2} {
    mapped_rect fb_y $layer $x1 $y1 $x2 $y2
}

proc fb_via {from to x y} {
    via $from $to $x [fb_y $y]
}

proc fb_stub {x1 x2 y} {
    fb_network_stub $x1 $x2 [fb_y $y]
}

# Unit u of the array (0 to 19, dummies outside) lies along this height.
proc fb_row {u} {
    return [expr {4.16 + 1.89 * $u}]
}

# A metal2 column at x joining the stubs of the given units, from the contacts at x_contact
proc fb_column {x x_contact units} {
    set heights [lsort -real [lmap u $units {fb_row $u}]]
    fb_rect metal2 [expr {$x - 0.25}] [lindex $heights 0] [expr {$x + 0.25}] [lindex $heights end]
    foreach y $heights {
        fb_stub $x_contact $x $y
    }
}

# A switch turned on its side, its diffusion along x from x + 1.05 and its gate
# contact at the west end: placed with its lower edge at y in the p half.
proc fb_switch {name generator x y height args} {
    global fb_side
    if {$fb_side < 0} {
        set y [expr {[fb_y $y] - $height}]
    }
    device_at $name $generator $x $y {{clockwise 90}} {*}$args
}

proc fb_network_half {side left right width} {
    global fb_side
    set fb_side $side
    set west [expr {$left + 1.9}]
    set east [expr {$right - 1.9}]
    set n [expr {$side > 0 ? "P" : "N"}]
    set pair [expr {$side > 0 ? "p" : "n"}]

    # Gain switches, outermost first. The sources face the centre line on
    # metal2 at x = 4.4, the taps leave at 9.6 (gain 4) and 10.6 (gain 1).
    set g1 1.8
    set g1b 1.1
    set x 2.4
    foreach {name generator l y height gate tap top} [list \
        XS1N$n sky130_fd_pr__nfet_01v8_lvt 0.15 8.0 2.11 $g1 10.6 1.275 \
        XS4N$n sky130_fd_pr__nfet_01v8_lvt 0.15 10.41 2.11 $g1b 9.6 1.275 \
        XS4P$n sky130_fd_pr__pfet_01v8_lvt 0.35 13.4 2.31 $g1 9.6 1.475 \
        XS1P$n sky130_fd_pr__pfet_01v8_lvt 0.35 16.01 2.31 $g1b 10.6 1.475] {
        fb_switch $name $generator $x $y $height w 8 l $l nf 1 guard 1 topc 0 botc 1 viagt 100
        set gate_y [expr {$y + $height / 2.0}]
        fb_rect metal1 [expr {$gate - 0.25}] [expr {$gate_y - 0.145}] [expr {$x + 0.89}] [expr {$gate_y + 0.145}]
        fb_via metal1 metal2 $gate $gate_y
        stripe_cut [expr {$x + 2.0}] [fb_y [expr {$y + 0.835}]]
        stripe_cut $tap [fb_y [expr {$y + $top}]]
    }

    # ring ties: the NMOS rings down to the vss rail, the PMOS rings to the centre line
    fb_rect metal1 11.81 1.0 12.04 12.23
    fb_rect metal1 11.86 13.69 12.09 22.115

    # Source column, out to the west edge between the NMOS and PMOS pairs
    fb_rect metal2 4.25 8.835 4.55 16.845
    fb_via metal2 metal3 4.4 12.96
    fb_rect metal3 0 12.66 4.7 13.26
    set ya [fb_y 12.66]
    set yb [fb_y 13.26]
    pin s$pair metal3 0 [expr {min($ya, $yb)}] 1.0 [expr {max($ya, $yb)}]

    # Tap columns over the switches, each on metal3 to its string column
    set column_tap [expr {$left - 0.7}]
    set column_jump [expr {$left - 1.5}]
    foreach {x y1 y2 link} {9.6 11.685 14.875 12.96 10.6 9.275 17.485 16.5} {
        fb_rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        fb_via metal2 metal3 $x $link
        fb_rect metal3 [expr {$x - 0.3}] [expr {$link - 0.2}] [expr {$column_tap + 0.3}] [expr {$link + 0.2}]
        fb_via metal2 metal3 $column_tap $link
    }

    # The p string runs from inp to outn over units 9 5 3 1 6 8 12 15 19 17,
    # and the n string over their mirror images, so each averages to the
    # centre line. Both taps lie in the string's own half.
    # West: tp4 (units 5, 3) and tp1 (6, 8) on the inner column with the last
    # link, unit 1's end and the link of units 12 and 15 on the outer one
    fb_column $column_tap $west {5 3}
    fb_column $column_tap $west {6 8}
    fb_column $column_tap $west {19 17}
    fb_column $column_jump $west {12 15}
    fb_rect metal2 [expr {$column_jump - 0.25}] [fb_row 1] [expr {$column_jump + 0.25}] [fb_row 3]
    fb_stub $west $column_jump [fb_row 1]

    # east links
    foreach {x units} [list [expr {$right + 0.78}] {9 5} [expr {$right + 0.78}] {15 19} \
                          [expr {$right + 1.58}] {1 6}] {
        fb_column $x $east $units
    }
    # Units 8 and 12 are linked across the centre line, so the p and n links
    # overlap and take neighbouring columns.
    fb_column [expr {$right + ($side > 0 ? 2.38 : 1.58)}] $east {8 12}

    # Unit 3 ends on the east side and unit 1, next in the string, starts on
    # the west: the link crosses the array on metal3 along unit 3.
    set jump_x [expr {$right + 3.18}]
    set jump_y [fb_row 3]
    fb_stub $east $jump_x $jump_y
    fb_via metal2 metal3 $jump_x $jump_y
    fb_rect metal3 [expr {$column_jump - 0.25}] [expr {$jump_y - 0.2}] [expr {$jump_x + 0.3}] [expr {$jump_y + 0.2}]
    fb_via metal2 metal3 $column_jump $jump_y

    # input on metal3 along the centre band, output out the east edge
    set y [fb_row 9]
    fb_stub $west 12.6 $y
    fb_via metal2 metal3 12.6 $y
    fb_rect metal3 0 [expr {$y - 0.25}] 12.9 [expr {$y + 0.25}]
    set ya [fb_y [expr {$y - 0.25}]]
    set yb [fb_y [expr {$y + 0.25}]]
    pin in$pair metal3 0 [expr {min($ya, $yb)}] 1.0 [expr {max($ya, $yb)}]
    set output [expr {$side > 0 ? "outn" : "outp"}]
    set y [fb_y [fb_row 17]]
    fb_network_stub $east [expr {$right + 3.98}] $y
    pin $output metal2 [expr {$right + 3.83}] [expr {$y - 0.6}] $width [expr {$y + 0.6}]
}

proc draw_fb_network {} {
    global fb_height fb_side
    set left 14.9
    set bottom 0.735
    set right [expr {$left + 26.97}]
    set width [expr {$right + 5.0}]
    set centre [expr {$fb_height / 2.0}]

    # Array, bottom to top: D N P N P N P P N P P N N P N N P N P N P D
    device_at units sky130_fd_pr__res_high_po_1p41 $left $bottom {{clockwise 90}} \
        w 1.41 l 21.15 nx 22 guard 1
    strip_array_edges $left $right $bottom $width [list 2.27 [expr {$fb_height - 2.27}]] 0.5 2.0
    pin vss metal1 0 [expr {$fb_height - 2.0}] $width $fb_height
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.9} {set x [expr {$x + 2.0}]} {
        via li metal1 $x [expr {$fb_height - $bottom - 0.265}]
    }

    fb_network_half 1 $left $right $width
    fb_network_half -1 $left $right $width
    set fb_side 1

    # one well over the PMOS switches of both halves
    rect nwell 2.2 13.2 12.5 [expr {$fb_height - 13.2}]

    # Switch drivers under the p switches. gain1 comes up from the bottom edge,
    # so it meets none of the taps or the summing node.
    lassign [bias_inverter XIN1 XIP1 1 3.5 2.675 6.075 0.25] output1 input1
    lassign [bias_inverter XIN2 XIP2 1 7.9 2.675 6.075 0.25] output2 input2
    rect nwell 1.06 4.97 9.3 7.18
    via metal1 metal3 $input1 3.55
    rect metal3 [expr {$input1 - 0.2}] 0 [expr {$input1 + 0.2}] 3.55
    pin gain1 metal3 [expr {$input1 - 0.2}] 0 [expr {$input1 + 0.2}] 1.0

    # g1b and g1 up the west side to the gates of both halves
    rect metal2 0.9 4.1 1.3 [expr {$fb_height - 4.1}]
    rect metal2 1.6 4.8 2.0 [expr {$fb_height - 4.8}]
    rect metal2 0.9 4.1 [expr {$input2 + 0.25}] 4.5
    via metal1 metal2 $output1 4.3
    via metal1 metal2 $input2 4.3
    rect metal2 1.6 4.8 [expr {$output2 + 0.25}] 5.2
    via metal1 metal2 $output2 5.0

    # vdd: the drivers' rail up the west edge to the centre line, where the
    # switch wells join it and it rises to the core's metal4
    rect metal1 0.1 6.6 9.01 7.1
    rect metal1 0.1 6.6 0.6 [expr {$fb_height - 6.6}]
    pin vdd metal1 0.1 [expr {$centre - 0.3}] 12.09 [expr {$centre + 0.3}]
    via metal1 metal4 8.0 $centre
}

# fc_stage1: folded cascode first stage

# Heights are given as d, the distance from the centre line y = 22.2. The p
# half (fp, o1p) is drawn above it, and the n half is its reflection. The vss
# rails run along the top and bottom edges, d = 20.2 to 22.2.
set stage1_centre 22.2
set stage1_edge 22.2
set stage1_side 1

proc stage1_y {d} {
    global stage1_centre stage1_side
    return [expr {$stage1_centre + $stage1_side * $d}]
}

proc stage1_rect {layer x1 d1 x2 d2} {
    mapped_rect stage1_y $layer $x1 $d1 $x2 $d2
}

proc stage1_via {from to x d} {
    via $from $to $x [stage1_y $d]
}

proc stage1_cut {x d} {
    stripe_cut $x [stage1_y $d]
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
    stage1_device XMF$index sky130_fd_pr__pfet_01v8 21.2 1.5 0 w 8 l 0.5 nf 4 guard 0
    stage1_device XMC$index sky130_fd_pr__pfet_01v8 27.7 1.5 0 w 8.25 l 0.2 nf 4 guard 0
    stage1_device XMP$index sky130_fd_pr__pfet_01v8 31.4 1.5 0 w 5 l 0.2 nf 4 guard 0

    # gate bars, joined round the outside where contacts alternate
    stage1_rect metal1 20.45 1.565 24.52 1.795
    stage1_via metal1 metal3 20.7 1.68
    foreach {link right top} {26.9 29.89 10.455 30.6 33.59 7.205} {
        stage1_rect metal1 $link 1.565 $right 1.795
        stage1_rect metal1 $link $top $right [expr {$top + 0.23}]
        stage1_rect metal1 $link 1.565 [expr {$link + 0.5}] [expr {$top + 0.23}]
        stage1_via metal1 metal3 [expr {$link + 0.25}] 1.68
    }

    # vdd on the top sources
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {21.525 + 0.79 * $k}]
        stage1_cut $x [expr {$k % 2 ? 3.5 : 2.5}]
    }
    stage1_rect metal2 21.395 0 24.815 2.66

    # fold node, from the pair drains to the cascode source
    set drains [expr {$side > 0 ? {10.315 15.055} : {11.895 13.475}}]
    foreach x [concat $drains 28.515 29.495 31.725 32.705 33.685] {
        stage1_cut $x [expr {$x < 16 ? 1.5 : 3.5}]
    }
    stage1_rect metal2 [expr {[lindex $drains 0] - 0.13}] 1.3 15.6 1.7
    stage1_rect metal2 15.2 1.3 15.6 3.7
    stage1_rect metal2 15.2 3.3 33.815 3.7

    # degeneration node up to the resistors
    foreach x {28.025 29.005 29.985} {
        stage1_cut $x 9.5
    }
    stage1_rect metal2 27.895 9.34 30.115 11.05
    stage1_rect metal2 2.3 10.65 30.115 11.05
    stage1_rect metal2 2.3 10.65 2.9 12.36
    stage1_cut 2.6 12.2

    # degeneration resistors, three in parallel, vdd end fed round the sinks
    stage1_device XRS$index sky130_fd_pr__res_high_po_1p41 1.5 11.7 1 l 42.3 nx 3 guard 0
    stage1_rect metal1 1.53 11.75 3.635 16.84
    stage1_rect metal1 45.825 11.75 47.93 16.84
    stage1_cut 46.9 12.2
    stage1_rect metal2 46.5 12.04 47.3 19.4
    stage1_rect metal2 35.1 19.0 47.3 19.4
    stage1_rect metal2 35.1 0 35.5 19.4

    # Output, cascode drain to sink cascode drain. It passes the vbn and vdd
    # columns on metal3.
    foreach x {32.215 33.195} {
        stage1_cut $x 5.5
    }
    stage1_rect metal2 32.085 5.34 33.325 5.66
    stage1_rect metal2 32.505 5.34 32.765 7.3
    stage1_via metal2 metal3 32.635 7.0
    stage1_rect metal3 32.335 6.7 49.3 7.3
    stage1_via metal2 metal3 49.0 7.0
    stage1_rect metal2 48.8 4.3 49.2 13.5
    stage1_cut 47.135 4.5
    stage1_rect metal2 47.005 4.3 49.2 4.7
    set output [expr {$side > 0 ? "o1p" : "o1n"}]
    set ya [stage1_y 12.5]
    set yb [stage1_y 13.5]
    pin $output metal2 48.5 [expr {min($ya, $yb)}] 49.5 [expr {max($ya, $yb)}]

    # sink cascode, gate towards the centre line
    stage1_device XMN$index sky130_fd_pr__nfet_01v8 46.2 0.3 0 w 8.75 l 0.5 nf 2 guard 0 topc 0 botc 1

    # Sink drain to the cascode source: np on the outer sink fingers, nn on
    # the inner ones. Both straps run the full length to load them alike.
    set sink_drains [expr {$side > 0 ? {36.145 45.305} : {40.725}}]
    foreach x [concat $sink_drains 46.345 47.925] {
        stage1_cut $x 2.5
    }
    stage1_rect metal2 36.015 2.3 48.055 2.7

    # vss rail
    stage1_rect metal1 0 20.2 49.5 22.2
    stage1_rect metal2 0 20.2 49.5 22.2
    stage1_rect via1 0.2 20.4 49.3 22.0
    set ya [stage1_y 20.8]
    set yb [stage1_y 21.6]
    stage1_tap psub 0.3 [expr {min($ya, $yb)}] 49.2 [expr {max($ya, $yb)}]
}

# A substrate tap strip without metal1, joined on li to a strapped one
proc stage1_ring {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
}

proc draw_fc_stage1 {} {
    global stage1_side stage1_edge
    stage1_half 1
    stage1_half -1
    set stage1_side 1
    set top [expr {2 * $stage1_edge}]

    # vdd rail over the n-tap, one well for both halves
    stage1_rect nwell 21.0 -10.75 34.2 10.75
    stage1_tap nsub 21.2 [stage1_y -0.4] 34.0 [stage1_y 0.4]
    stage1_rect metal1 20.5 -1.0 34.2 1.0
    stage1_rect metal2 18.0 -1.0 35.5 1.0
    stage1_rect via1 20.7 -0.8 34.0 0.8

    # substrate tap down the left edge
    stage1_tap psub 0.35 0.6 0.95 [expr {$top - 0.6}]
    rect metal1 0.2 0 1.1 $top

    # tap ring round the pair and the tail, closed by the left-edge tap
    stage1_ring 0.35 [stage1_y 6.3] 18.9 [stage1_y 6.9]
    stage1_ring 0.35 [stage1_y -6.9] 18.9 [stage1_y -6.3]
    stage1_ring 18.3 [stage1_y -6.9] 18.9 [stage1_y 6.9]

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
    stage1_tap psub 6.76 [stage1_y -2.8] 7.36 [stage1_y 2.8]
    stage1_rect metal1 6.76 -2.8 7.36 2.8
    foreach d {2.5 -2.5} {
        foreach x {0.65 3.695 6.275 7.06} {
            stage1_cut $x $d
        }
        stage1_rect metal2 0.4 [expr {$d - 0.2}] 7.19 [expr {$d + 0.2}]
    }

    # Input pair, D D AA BBBB AA D D, every end diffusion on the tail. The
    # dummies' gates go to the tail too, so LVS drops them as shorted.
    stage1_device XM12 sky130_fd_pr__nfet_01v8_lvt 7.8 -2.94 0 w 5 l 0.5 nf 12 guard 0
    foreach x {2.405 4.985 7.945 8.735 9.525 11.105 12.685 14.265 15.845 16.635 17.425} {
        stage1_cut $x 0
    }
    stage1_rect metal2 2.275 -0.2 17.555 0.2
    stage1_rect metal1 7.83 -2.89 9.36 -2.66
    stage1_rect metal1 7.83 -2.89 8.06 -2.5
    stage1_rect metal1 16.01 -2.89 17.54 -2.66
    stage1_rect metal1 17.31 -2.89 17.54 -2.5

    # pair gates: vip from the top, vin from the bottom, the straps of equal length
    foreach x {9.69 14.43} {
        stage1_rect metal1 $x 2.66 [expr {$x + 1.25}] 4.75
        stage1_cut [expr {$x + 0.625}] 4.5
    }
    stage1_rect metal2 0 4.3 15.185 4.7
    pin vip metal2 0 [stage1_y 4.0] 1.0 [stage1_y 5.0]
    stage1_rect metal1 11.27 -4.75 14.1 -2.66
    stage1_cut 12.685 -4.5
    stage1_rect metal2 0 -4.7 15.185 -4.3
    pin vin metal2 0 [stage1_y -5.0] 1.0 [stage1_y -4.0]

    # Current sinks, XMS1 and XMS2 in one diffusion A B B A: np on the outer
    # fingers, nn in the middle, vss between. Gates on top only, so the vss
    # fingers leave downwards on metal1.
    stage1_device XMS12 sky130_fd_pr__nfet_01v8 36.0 -6.46 0 w 12.35 l 2 nf 4 guard 0 topc 1 botc 0
    stage1_rect metal1 34.35 6.18 45.14 6.41
    stage1_via metal1 metal2 34.6 6.295
    foreach x {38.435 43.015} {
        stage1_rect metal1 [expr {$x - 0.115}] -7.25 [expr {$x + 0.115}] -6.25
    }
    stage1_rect metal1 36.0 -8.15 45.45 -6.95
    stage1_tap psub 36.0 [stage1_y -8.15] 45.45 [stage1_y -7.55]
    stage1_rect metal1 40.6 -20.2 40.85 -6.95

    # sink cascode gates joined across the centre line
    stage1_rect metal1 46.51 -0.58 49.5 0.58
    pin vcn metal1 48.5 [stage1_y -0.5] 49.5 [stage1_y 0.5]

    # vbn: tail gate up to the edge pad, and along the top to the sink gates
    stage1_rect metal2 34.45 6.295 34.75 18.0
    stage1_rect metal2 4.09 17.6 34.75 18.0
    stage1_via metal2 metal3 4.34 17.8

    # bias lines to the edge pads
    stage1_rect metal3 1.415 1.5 1.815 $stage1_edge
    stage1_rect metal3 4.14 5.5 4.54 $stage1_edge
    stage1_rect metal3 20.5 -1.98 20.9 $stage1_edge
    stage1_rect metal3 26.95 -$stage1_edge 27.35 1.98
    stage1_rect metal3 30.65 -1.98 31.05 $stage1_edge
    pin pd metal3 1.115 [expr {$top - 1.0}] 2.115 $top
    pin vbn metal3 3.84 [expr {$top - 1.0}] 4.84 $top
    pin vbp metal3 20.2 [expr {$top - 1.0}] 21.2 $top
    pin vcp metal3 30.35 [expr {$top - 1.0}] 31.35 $top
    pin cmc metal3 26.65 0 27.65 1.0

    # supply pins
    pin vdd metal2 33.5 [stage1_y -1.0] 35.5 [stage1_y 1.0]
    pin vss metal2 0 [expr {$top - 2.0}] 2.0 $top
    pin vss metal2 0 0 2.0 2.0
}

# cs_stage2: output stage with Miller capacitors and power-down switches

# The two halves are mirror images about y = 30.5, so each half is drawn once
# in top-half coordinates and the bottom half is reflected.
set stage2_flip 0

proc stage2_y {y} {
    global stage2_flip
    if {$stage2_flip} {
        return [expr {61.0 - $y}]
    }
    return $y
}

proc stage2_rect {layer x1 y1 x2 y2} {
    mapped_rect stage2_y $layer $x1 $y1 $x2 $y2
}

proc stage2_via {from to x y} {
    via $from $to $x [stage2_y $y]
}

proc stage2_pin {name layer x1 y1 x2 y2} {
    set ya [stage2_y $y1]
    set yb [stage2_y $y2]
    pin $name $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc stage2_device {name generator x y args} {
    global stage2_flip
    device $name $generator $x [stage2_y $y] {*}$args
    if {$stage2_flip} {
        select cell $name
        upsidedown
        select clear
    }
}

proc stage2_half {side input output} {
    global stage2_flip
    set stage2_flip [expr {$side eq "n"}]
    set index [expr {$side eq "p" ? 1 : 2}]

    # driver
    stage2_device MD$index sky130_fd_pr__nfet_01v8 4.4 37.6 \
        w 10 l 0.3 nf 2 guard 1 topc 1 botc 0 viagb 100
    foreach x {3.695 4.875} {
        stage2_rect metal1 $x 32.0 [expr {$x + 0.23}] 32.5
    }
    stage2_rect metal1 3.96 42.605 4.84 45.2
    foreach y {35.1 37.6 40.1} {
        stage2_via metal1 metal2 4.4 $y
    }
    stage2_rect metal2 4.15 34.85 4.65 40.35
    stage2_rect metal2 4.15 37.1 7.5 38.1
    stage2_via metal2 metal3 7.2 37.6
    stage2_rect metal3 6.9 37.1 7.6 38.1

    # Nulling resistor, its ring abutting the driver's and tied down to the vss
    # rail. Its far end runs under the vdd rail's cut-back end.
    stage2_device RZ$index sky130_fd_pr__res_high_po_1p41 4.4 52.045 l 12 viagr 100
    stage2_rect metal1 5.45 32.0 5.785 44.5

    # power-down switch
    stage2_device MPD$index sky130_fd_pr__nfet_01v8 1.6 33.7 \
        w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagr 100
    stage2_rect metal1 1.705 33.8 2.505 34.1
    stage2_rect metal1 2.275 32.0 2.505 33.0
    stage2_rect metal1 1.455 32.6 1.745 33.195
    stage2_via metal1 metal2 1.6 32.6
    stage2_rect metal2 1.35 30.5 1.85 32.85
    stage2_rect metal1 1.265 34.3 1.495 43.93

    # input node
    stage2_via metal1 metal2 1.38 43.68
    stage2_via metal1 metal2 4.4 43.68
    stage2_rect metal2 0 43.08 4.65 44.28
    stage2_pin $input metal2 0 43.08 1.2 44.28

    # Miller capacitor, top plate on the resistor
    stage2_device CC$index sky130_fd_pr__cap_mim_m3_1 20.93 45.8 w 25 l 25
    stage2_via metal1 metal4 4.4 59.0
    stage2_rect metal4 4.05 50.2 4.75 59.35
    stage2_rect metal4 4.05 50.2 8.6 51.6

    # load
    stage2_device ML$index sky130_fd_pr__pfet_01v8 47.5 52.2 \
        w 10 l 0.5 nf 15 guard 1 topc 0 botc 1 viagt 100
    stage2_rect metal1 41.03 57.67 53.97 58.0
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {41.575 + 0.79 * $k}]
        if {$k % 2 == 0} {
            stage2_rect metal1 [expr {$x - 0.115}] 57.3 [expr {$x + 0.115}] 57.7
        } else {
            foreach y {49.645 52.645 55.645} {
                stage2_via metal1 metal2 $x $y
            }
        }
    }
    stage2_rect metal1 41.74 46.945 56.85 47.175
    stage2_rect metal1 53.8 46.81 56.85 47.31
    stage2_via metal1 metal3 56.6 47.06

    # output straps to the bottom plate
    stage2_rect metal2 35.0 49.045 36.0 56.245
    foreach y {49.645 52.645 55.645} {
        stage2_rect metal2 35.0 [expr {$y - 0.6}] 54.0 [expr {$y + 0.6}]
        stage2_rect metal3 34.3 [expr {$y - 0.6}] 36.0 [expr {$y + 0.6}]
        stage2_via metal2 metal3 35.5 $y
    }
    stage2_rect metal2 54.0 52.045 60.0 53.245
    stage2_pin $output metal2 58.8 52.045 60.0 53.245

    # bias column
    stage2_rect metal3 56.2 30.5 57.0 47.36
    set stage2_flip 0
}

proc draw_cs_stage2 {} {
    stage2_half p o1p aop
    stage2_half n o1n aon

    # rails and the vdd column
    pin vss metal1 0 29.0 60.0 32.0
    pin vdd metal1 6.0 58.0 60.0 61.0
    pin vdd metal1 6.0 0 60.0 3.0
    rect metal3 41.5 1.0 42.7 60.0
    via metal1 metal3 42.1 59.5
    via metal1 metal3 42.1 1.5

    # power-down gate line
    rect metal2 1.35 30.0 60.0 31.0
    pin pd metal2 58.8 30.0 60.0 31.0

    # pull-up on the load gates
    device MPU sky130_fd_pr__pfet_01v8 50.0 36.0 \
        w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100
    rect metal1 41.85 35.6 49.325 36.1
    rect metal1 49.095 35.7 49.895 36.0
    via metal1 metal3 42.1 35.85
    rect metal1 50.105 35.2 56.85 35.5
    rect metal1 56.35 32.75 56.85 35.5
    via metal1 metal3 56.6 33.0
    rect metal3 56.2 32.3 60.0 33.5
    pin vbp metal3 58.8 32.3 60.0 33.5
    rect metal1 49.855 37.1 50.145 37.8
    via metal1 metal2 50.0 37.8
    rect metal2 49.75 34.3 50.25 38.05
    rect metal2 49.75 34.3 60.0 35.5
    pin pdb metal2 58.8 34.3 60.0 35.5
}

# cm_detector: R1/R2 strip array and the two MIMs

# A horizontal metal1 stub at height y
proc detector_stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
}

proc draw_cm_detector {} {
    set width 64.33
    set height 49.8
    set left 3.3
    set bottom 0.735
    set right [expr {$left + 55.82}]
    for {set row 0} {$row < 20} {incr row} {
        set y($row) [expr {$bottom + 1.005 + $row * 0.83}]
    }
    set west [expr {$left + 1.9}]
    set east [expr {$right - 1.9}]

    # Each resistor is nine 50 um strips in series, R1 on the A rows and R2 on
    # the B rows of D A B B A ... A B D. R1 runs up from row 1 and R2 from
    # row 2, both ending on the east side at rows 17 and 18.
    device_at strips sky130_fd_pr__res_high_po_0p35 $left $bottom {{clockwise 90}} \
        w 0.35 l 50 nx 20 guard 1

    strip_array_edges $left $right $bottom $width [list $y(0) $y(19)] 0.15 4.0

    # Neighbouring ends joined at the contacts: R1 on the west, R2 and out on the east
    foreach {x low} [list $west 4 $west 8 $west 12 $west 16 \
                         $east 2 $east 6 $east 10 $east 14 $east 17] {
        set high [expr {$low + 1}]
        rect metal1 [expr {$x - 0.3}] [expr {$y($low) - 0.125}] [expr {$x + 0.3}] [expr {$y($high) + 0.125}]
    }

    # R2 west and R1 east, four rows apart, outside the guard ring
    foreach {x1 x2 low} [list $west 2.4 3 $west 2.4 7 $west 2.4 11 $west 2.4 15 \
                             $east 60.0 1 $east 60.0 5 $east 60.0 9 $east 60.0 13] {
        set high [expr {$low + 3}]
        detector_stub $x1 $x2 $y($low)
        detector_stub $x1 $x2 $y($high)
        rect metal1 [expr {$x2 - 0.25}] $y($low) [expr {$x2 + 0.25}] $y($high)
    }

    # MIMs above the strips, top plates facing each other. C1 is mirrored so
    # that its bottom-plate via strip goes to the far side.
    set mim_bottom 21.9
    set c1_left 4.14
    set c2_left 35.0
    device_at c1 sky130_fd_pr__cap_mim_m3_1 $c1_left $mim_bottom sideways w 27 l 27
    device_at c2 sky130_fd_pr__cap_mim_m3_1 $c2_left $mim_bottom {} w 27 l 27
    set mim_top [expr {$mim_bottom + 27.4}]

    # out, from the last R1 and R2 ends up to the top plates. The metal3 pin
    # stays 1.2 um below the bottom plates (capm.2b_a, capm.11).
    set out_x 61.0
    set out_y 20.2
    rect metal1 $east [expr {$y(17) - 0.125}] [expr {$out_x + 0.25}] [expr {$y(18) + 0.125}]
    rect metal1 [expr {$out_x - 0.25}] $y(17) [expr {$out_x + 0.25}] $out_y
    via metal1 metal4 $out_x $out_y
    rect metal3 $out_x [expr {$out_y - 0.25}] [expr {$width - 1.2}] [expr {$out_y + 0.25}]
    pin out metal3 [expr {$width - 1.2}] [expr {$out_y - 0.5}] $width [expr {$out_y + 0.5}]
    rect metal4 [expr {$out_x - 0.35}] $out_y [expr {$out_x + 0.35}] [expr {$mim_bottom + 1.0}]

    # top plates joined across the gap
    rect metal4 [expr {$c2_left - 3.0}] [expr {$mim_bottom + 12.7}] [expr {$c2_left + 1.0}] [expr {$mim_bottom + 14.7}]

    # inp: west end of row 1 to its pin and over the strips to the C1 bottom plate
    set inp_y 19.6
    set c1_tap [expr {$c1_left + 5.89}]
    detector_stub $west 0.6 $y(1)
    via metal1 metal2 0.6 $y(1)
    pin inp metal2 0 [expr {$y(1) - 0.5}] 1.2 [expr {$y(1) + 0.5}]
    rect metal2 0.35 $y(1) 0.85 $inp_y
    # It runs on past the tap as far as inn runs to C2, so that both carry the
    # same metal2 over the strips.
    rect metal2 0.35 [expr {$inp_y - 0.25}] [expr {$c2_left + 1.5}] [expr {$inp_y + 0.25}]
    via metal2 metal3 $c1_tap $inp_y
    rect metal3 [expr {$c1_tap - 0.3}] $inp_y [expr {$c1_tap + 0.3}] [expr {$mim_bottom + 0.5}]

    # Inn: west end of row 2 up the west side and under C1 to the C2 bottom
    # plate. Its pin sits higher than inp's by the rise between the two
    # output routes of fda_core, so that both routes have the same length.
    set inn_y 20.8
    set inn_pin 28.0
    set c2_tap [expr {$c2_left + 1.5}]
    detector_stub $west 1.6 $y(2)
    rect metal1 1.35 [expr {$y(2) - 0.25}] 1.85 [expr {max($inn_y, $inn_pin)}]
    via metal1 metal2 1.6 $inn_y
    via metal1 metal3 1.6 $inn_pin
    pin inn metal3 0 [expr {$inn_pin - 0.5}] 1.95 [expr {$inn_pin + 0.5}]
    rect metal2 1.35 [expr {$inn_y - 0.25}] $c2_tap [expr {$inn_y + 0.25}]
    via metal2 metal3 $c2_tap $inn_y
    rect metal3 [expr {$c2_tap - 0.3}] $inn_y [expr {$c2_tap + 0.3}] [expr {$mim_bottom + 0.5}]
}

# cm_erramp: common-mode error amplifier with its lag network

# A generated device with its lower-left corner at (x, y).
proc erramp_device {name generator x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$args
}

proc erramp_tap {type x1 y1 x2 y2} {
    rect ${type}diff $x1 $y1 $x2 $y2
    rect ${type}diffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc draw_cm_erramp {} {
    # rails
    rect metal1 0 0 89.0 2.0
    rect metal2 0 0 89.0 2.0
    rect via1 0.2 0.2 88.8 1.8
    erramp_tap psub 0.3 0.6 88.7 1.4
    rect metal1 0 54.0 89.0 56.0
    rect metal2 0 54.0 89.0 56.0
    rect via1 0.2 54.2 88.8 55.8
    pin vss metal2 87.0 0 89.0 2.0
    pin vdd metal2 87.0 54.0 89.0 56.0

    # Lag capacitors, bottom plates abutting in a 2x2 block and tied to vdd.
    # The rows are spread by 1.2 um for the capm spacing and the gap is
    # filled on metal3.
    set index 1
    foreach y {3.0 28.6} {
        foreach x {0.5 26.36} {
            erramp_device XCLAG$index sky130_fd_pr__cap_mim_m3_1 $x $y w 24 l 24 bconnect 0
            incr index
        }
    }
    rect metal3 0.5 27.4 52.22 28.6
    rect metal4 0.895 27.005 24.505 28.995
    rect metal4 26.755 27.005 50.365 28.995

    # bottom plates up to the vdd rail
    rect metal3 0.5 53.0 52.22 55.8
    foreach x {5.0 15.0 30.0 45.0} {
        via metal2 metal3 $x 55.0
    }

    # Top plates joined over the rail and taken round the bottom-plate
    # strip to the lag node
    rect metal4 1.0 52.5 24.0 55.35
    rect metal4 27.0 52.5 50.0 55.35
    rect metal4 1.0 54.4 54.555 55.35
    rect metal4 53.855 49.05 54.555 55.35

    # Mirror degeneration and lag resistors, half-length units in one body,
    # left to right: RLAG2 RLAG1 RM1B RM1A RM2A RM2B. Each pair in series is
    # joined at the bottom, so both its ends lie at the top.
    erramp_device XRES sky130_fd_pr__res_high_po_1p41 53.5 25.15 l 21.15 nx 6 guard 0
    rect metal1 53.55 25.18 56.75 27.285
    rect metal1 57.33 25.18 60.53 27.285
    rect metal1 61.11 25.18 64.31 27.285
    rect metal1 59.22 48.325 62.42 50.43
    rect metal1 59.5 50.43 62.1 54.0

    # lag node
    via metal1 metal4 54.205 49.4

    # PMOS lag capacitors under the MIM block, 2 columns by 4 rows in one
    # well: gates on a metal1 trunk up the middle and across to the lag node,
    # sources and drains on metal2 out to a trunk at each side and up to the
    # vdd rail, and a well tap row between each pair of rows
    rect nwell 0.7 3.0 49.5 49.8
    set index 1
    foreach y {3.6 15.6 27.6 39.6} {
        pmos_cap XCLM$index 1.0 $y 8 20 1 1.49 25.4 0.3 21.745
        incr index
        pmos_cap XCLM$index 26.1 $y 8 20 1 24.8 46.55 26.295 50.1
        incr index
    }
    rect metal1 24.8 3.665 25.4 51.2
    rect metal1 24.8 50.8 54.455 51.2
    rect metal1 53.955 49.15 54.455 51.2
    foreach y {14.1 26.1 38.1} {
        foreach {x1 x2 xv} {1.0 24.3 0.55 25.9 49.2 49.85} {
            erramp_tap nsub $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
            rect metal1 [expr {min($x1, $xv - 0.25)}] [expr {$y - 0.4}] [expr {max($x2, $xv + 0.25)}] [expr {$y + 0.4}]
            via metal1 metal2 $xv $y
        }
    }
    rect metal2 0.3 7.5 0.8 56.0
    rect metal2 49.6 7.5 50.1 56.0

    # mirror row: dummy, A, B, B, A, dummy; 5 um each, grown downwards so the
    # gate contacts and the cuts on the sources and drains stay where they were
    set devices {XMD1 66.0 XMM1A 67.5 XMM2A 69.0 XMM2B 70.5 XMM1B 72.0 XMD2 73.5}
    foreach {name x} $devices {
        erramp_device $name sky130_fd_pr__pfet_01v8 $x 45.5 w 5 l 0.2 nf 1 guard 0 topc 1 botc 0
    }
    foreach x {66.0 73.5} {
        rect metal1 [expr {$x + 0.21}] 50.6 [expr {$x + 0.93}] 54.0
    }
    rect metal1 67.925 51.015 72.715 51.245
    rect metal1 69.7 50.81 70.94 51.85
    via metal1 metal3 70.32 51.6
    rect nwell 65.2 44.7 75.3 56.0
    erramp_tap nsub 66.0 54.6 74.5 55.4

    # mirror sources and drains
    foreach {x y} {56.095 48.6 67.825 48.6 72.815 48.6 77.425 48.6
                   57.985 49.4 68.315 49.4 72.325 49.4
                   63.655 50.2 69.325 50.2 71.315 50.2} {
        stripe_cut $x $y
    }
    rect metal2 55.965 48.4 77.555 48.8
    rect metal2 57.855 49.2 72.455 49.6
    rect metal2 63.525 50.0 71.445 50.4

    # power-down pull-up on out, in a well of its own
    erramp_device XMPU sky130_fd_pr__pfet_01v8 77.1 47.6 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    rect metal1 77.75 49.1 77.98 54.0
    rect metal1 77.5 47.665 78.95 47.895
    via metal1 metal2 78.7 47.78
    rect metal2 78.45 47.58 89.0 47.98
    rect nwell 76.7 47.2 78.8 56.0
    erramp_tap nsub 77.0 54.6 78.5 55.4
    pin pdb metal2 88.0 47.28 89.0 48.28

    # Input pair in one diffusion, dummy A B B A dummy: dm on the A ends, the
    # tail shared in the middle. Each dummy has its gate and both sides on
    # dm, so LVS drops it.
    erramp_device XME12 sky130_fd_pr__nfet_01v8 73.79 29.0 w 2.5 l 2 nf 6 guard 0 topc 1 botc 0
    rect metal1 73.82 31.4 74.3 32.02
    rect metal1 87.3 31.4 87.79 32.02
    foreach x {78.515 83.095} {
        stripe_cut $x 29.5
    }
    rect metal2 78.385 29.3 83.225 29.7
    foreach x {73.935 76.225 85.385 87.675} {
        stripe_cut $x 30.3
    }
    rect metal2 70.02 30.1 87.805 30.5
    via metal2 metal3 70.32 30.3
    rect metal3 70.12 30.3 70.52 51.6
    stripe_cut 80.805 31.1
    rect metal2 74.9 30.9 80.935 31.3

    # output, from the mirror down to the pair
    rect metal2 74.9 30.9 75.3 48.8
    rect metal2 74.9 39.8 89.0 40.2
    pin out metal2 88.0 39.5 89.0 40.5

    # second exit for out through the vdd rail, beside the lag resistors
    via metal2 metal3 56.5 48.6
    rect metal3 56.3 48.3 56.7 56.0

    # vs on the middle fingers, vref on the outer ones
    rect metal1 78.68 31.79 82.93 32.02
    rect metal1 80.58 31.79 81.03 32.66
    stripe_cut 80.805 32.5
    rect metal2 80.675 32.3 89.0 32.7
    pin vs metal2 88.0 32.2 89.0 32.8
    foreach x {76.39 83.26} {
        rect metal1 $x 31.79 [expr {$x + 1.96}] 33.66
        stripe_cut [expr {$x + 0.98}] 33.3
    }
    rect metal2 77.24 33.1 89.0 33.5
    pin vref metal2 88.0 33.0 89.0 33.6

    # tail source below the pair, on a substrate tap strip; 10 um, grown
    # downwards from the drain that meets the pair
    erramp_device XMET sky130_fd_pr__nfet_01v8 78.37 18.0 w 10 l 1 nf 1 guard 0 topc 0 botc 1
    rect metal1 78.4 28.44 78.63 29.13
    erramp_tap psub 81.3 0.6 81.9 28.5
    rect metal1 81.2 0 82.0 28.5
    stripe_cut 79.805 24.0
    stripe_cut 81.6 24.0
    rect metal2 79.675 23.8 81.73 24.2
    rect metal1 78.68 17.0 79.64 18.28
    stripe_cut 79.16 17.3
    rect metal2 79.03 17.1 89.0 17.5
    pin vbn metal2 88.0 16.8 89.0 17.8
}

# bias_pd: bias mirrors, power-down switches and the pd inverters

# A generated device centred on (x, y), after the given turns.
proc bias_device {name generator x y turns args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    foreach turn $turns {
        eval $turn
    }
    set bounds [box values]
    set scale [cif scale out]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0 * $scale}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 * $scale}]
    move [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    select clear
}

# metal1 column to a routing track, with its via1
proc bias_drop {x y1 track} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $track)}] [expr {$x + 0.115}] [expr {max($y1, $track)}]
    via metal1 metal2 $x $track
}

# metal2 from a stripe's via1 straight into a rail
proc bias_strap {x y rail} {
    stripe_cut $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $rail)}] [expr {$x + 0.13}] [expr {max($y, $rail)}]
    via metal1 metal2 $x $rail
}

proc bias_track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# The small devices lie on their side, so that both stripes and the gate leave
# on metal1 without passing a gate contact. An NMOS has its upper stripe and its
# gate (right) towards the channel and its ring's metal1 side in the vss rail.
# Returns the x of the upper stripe's column, the gate and a column left of it.
# The offsets here and below follow the generator's layout at l = 0.15.
proc bias_nmos {name width x y} {
    bias_device $name sky130_fd_pr__nfet_01v8 $x $y {{clockwise 90}} \
        w $width l 0.15 nf 1 guard 1 topc 1 botc 0 viagr 100
    set half [expr {$width / 2.0}]
    return [list [expr {$x - 0.155}] [expr {$x + $half + 0.12}] [expr {$x - $half - 0.43}]]
}

# lower stripe down to the vss rail
proc bias_nmos_source {width x y} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half - 0.155}] [expr {$y - 0.8}] [expr {$x + $half - 0.155}] [expr {$y - 0.2}]
}

# lower stripe round the left end and up to a track
proc bias_nmos_left {width x y track} {
    set half [expr {$width / 2.0}]
    set left [expr {$x - $half - 0.545}]
    rect metal1 $left [expr {$y - 0.335}] [expr {$x - $half}] [expr {$y - 0.105}]
    bias_drop [expr {$left + 0.115}] [expr {$y - 0.335}] $track
}

# A PMOS is turned the other way, upper stripe to the vdd rail. Sideways puts
# its gate on the right, over an NMOS's gate. Returns the x of the lower
# stripe's column and of the gate.
proc bias_pmos {name width x y sideways {length 0.15}} {
    set turns {{clockwise 270}}
    set side -1
    if {$sideways} {
        lappend turns sideways
        set side 1
    }
    bias_device $name sky130_fd_pr__pfet_01v8 $x $y $turns \
        w $width l $length nf 1 guard 1 topc 1 botc 0 viagr 100
    set half [expr {$width / 2.0}]
    set x1 [expr {$x - $side * ($half + 0.18)}]
    set x2 [expr {$x + $side * ($half - 0.18)}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$y + 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.8}]
    return [list [expr {$x - $side * 0.18}] [expr {$x + $side * ($half + 0.14)}]]
}

# pd inverter: NMOS under its PMOS, input and output on straight metal1 columns
proc bias_inverter {nmos pmos width x nmos_y pmos_y {pmos_length 0.15}} {
    set gate [lindex [bias_nmos $nmos $width $x $nmos_y] 1]
    bias_nmos_source $width $x $nmos_y
    bias_pmos $pmos [expr {2 * $width}] [expr {$gate - $width - 0.14}] $pmos_y 1 $pmos_length
    set output [expr {$x - $width / 2.0 - 0.04}]
    rect metal1 [expr {$output - 0.115}] [expr {$nmos_y + 0.105}] [expr {$output + 0.115}] [expr {$pmos_y - 0.105}]
    rect metal1 [expr {$gate - 0.115}] [expr {$nmos_y - 0.145}] [expr {$gate + 0.115}] [expr {$pmos_y + 0.145}]
    return [list $output $gate]
}

proc draw_bias_pd {} {
    # The upper row sits higher than the lower by grow, to make room for the
    # 10 um PMOS mirror fingers.
    set grow 7.0
    set width 50.0
    set height [expr {17.0 + $grow}]
    set nmos_y 2.675
    set pmos_y [expr {14.325 + $grow}]

    # Routing channel between the rows, one metal2 track per net. vbn and vcn
    # share a height, vbn on the left and vcn on the right.
    array set track {pdbo 5.8 pdo 6.5 vbn 7.2 vcn 7.2 nb1 7.9 nc1 8.6 vbp 9.3 vcp 10.0}
    set stack 5.0

    # rails
    pin vss metal1 0 0 $width 2.0
    pin vdd metal1 0 [expr {$height - 2.0}] $width $height

    # NMOS mirror, one diffusion: dummy, XMNB XMNB, XMDN XMDN, XMNC XMNC, dummy,
    # XMDN in the middle. Fingers of 2.5 um: the kit's NMOS at l = 1 carries 8%
    # less current per um at 1.25 um than at 5 um, and 2% less at 2.5 um, so
    # narrower fingers would move vbn away from what the core's 5 and 10 um
    # fingers were sized against. Each drain stripe serves two fingers, and every
    # source stripe is on vss.
    set mirror_w 2.5
    set mirror_x 23.49
    set mirror_y [expr {3.14 + ($mirror_w - 1.25) / 2.0}]
    set half [expr {$mirror_w / 2.0}]
    bias_device XMN sky130_fd_pr__nfet_01v8 $mirror_x $mirror_y {} \
        w $mirror_w l 1 nf 8 guard 1 topc 0 viagb 100
    for {set k 0} {$k <= 8} {incr k} {
        set stripe($k) [expr {$mirror_x - 5.16 + 1.29 * $k}]
    }
    set gate0 [expr {$stripe(0) + 0.645}]
    set bar_low [expr {$mirror_y - $half - 0.235}]
    set bar_high [expr {$mirror_y - $half - 0.005}]

    # Sources down to the rail on metal2, each on its own strap, so that no
    # finger's source sits behind more li than another's. They also meet the
    # guard ring on li.
    foreach k {0 1 3 5 7 8} {
        bias_strap $stripe($k) [expr {$mirror_y + 0.15}] 1.0
        rect li [expr {$stripe($k) - 0.085}] [expr {$mirror_y + $half + 0.075}] [expr {$stripe($k) + 0.085}] [expr {$mirror_y + $half + 0.625}]
    }

    # gate bar on the diode's drain, dummy gates on the end stripes
    rect metal1 [expr {$gate0 + 1.29 - 0.48}] $bar_low [expr {$gate0 + 1.29 * 6 + 0.48}] $bar_high
    foreach k {0 4 8} {
        rect metal1 [expr {$stripe($k) - 0.115}] $bar_low [expr {$stripe($k) + 0.115}] [expr {$mirror_y - $half + 0.225}]
    }
    rect metal1 [expr {$stripe(0) - 0.115}] $bar_low [expr {$gate0 + 0.48}] $bar_high
    rect metal1 [expr {$gate0 + 1.29 * 7 - 0.48}] $bar_low [expr {$stripe(8) + 0.115}] $bar_high

    # drains up to the channel
    foreach {k net} {2 nb1 4 vbn 6 nc1} {
        bias_drop $stripe($k) [expr {$mirror_y + $half + 0.075}] $track($net)
        lappend drops($net) $stripe($k)
    }

    # PMOS mirror in one well: dummy, XMPB, XMPN, dummy, one 10 um finger each.
    # XMPB sets vbp for the stage-2 loads, whose fingers are 10 um wide, and the
    # kit's PMOS at l = 0.5 carries 12% more current per um at 5 um and 37% more
    # at 2.5 um, so a narrower finger here would starve every PMOS in the core.
    # XMPB and XMPN share the middle source stripe. Each dummy shares a drain
    # stripe with its neighbour and has its gate and source on vdd, so the
    # schematic lists the two dummies.
    set pair_w 10.0
    set pair_x 39.15
    set pair_y [expr {13.21 + $grow - ($pair_w - 2.5) / 2.0}]
    set pair_half [expr {$pair_w / 2.0}]
    bias_device XMP sky130_fd_pr__pfet_01v8 $pair_x $pair_y {} \
        w $pair_w l 0.5 nf 4 guard 1 botc 0 viagt 100
    for {set k 0} {$k <= 4} {incr k} {
        set pair_stripe($k) [expr {$pair_x - 1.58 + 0.79 * $k}]
    }
    set pair_gate0 [expr {$pair_stripe(0) + 0.395}]
    set pair_bar_low [expr {$pair_y + $pair_half + 0.025}]
    set pair_bar_high [expr {$pair_y + $pair_half + 0.255}]

    # sources up to the rail on metal2, and down to the guard ring on li
    foreach k {0 2 4} {
        bias_strap $pair_stripe($k) $pair_y [expr {$height - 1.0}]
        rect li [expr {$pair_stripe($k) - 0.085}] [expr {$pair_y - $pair_half - 0.65}] [expr {$pair_stripe($k) + 0.085}] [expr {$pair_y - $pair_half - 0.1}]
    }

    # gate bar on XMPB and XMPN, dummy gates on the end stripes
    rect metal1 [expr {$pair_gate0 + 0.79 - 0.23}] $pair_bar_low [expr {$pair_gate0 + 0.79 * 2 + 0.23}] $pair_bar_high
    foreach k {0 4} {
        rect metal1 [expr {$pair_stripe($k) - 0.115}] [expr {$pair_y + $pair_half - 0.35}] [expr {$pair_stripe($k) + 0.115}] $pair_bar_high
    }
    rect metal1 [expr {$pair_stripe(0) - 0.115}] $pair_bar_low [expr {$pair_gate0 + 0.23}] $pair_bar_high
    rect metal1 [expr {$pair_gate0 + 0.79 * 3 - 0.23}] $pair_bar_low [expr {$pair_stripe(4) + 0.115}] $pair_bar_high

    # XMPB's drain to the gate bar on metal2, past the dummy's gate contact,
    # which leaves no room for a metal1 join
    set bar_y [expr {($pair_bar_low + $pair_bar_high) / 2.0}]
    set join_x [expr {$pair_stripe(1) + 0.34}]
    set join_y [expr {$pair_y + $pair_half - 0.7}]
    stripe_cut $pair_stripe(1) $join_y
    stripe_cut $join_x $bar_y
    rect metal2 [expr {$pair_stripe(1) - 0.13}] $join_y [expr {$pair_stripe(1) + 0.13}] $bar_y
    rect metal2 [expr {$pair_stripe(1) - 0.13}] [expr {$bar_y - 0.16}] [expr {$join_x + 0.13}] [expr {$bar_y + 0.16}]

    # drains down to the channel
    foreach {k net} {1 vbp 3 vcn} {
        bias_drop $pair_stripe($k) [expr {$pair_y - $pair_half - 0.1}] $track($net)
        lappend drops($net) $pair_stripe($k)
    }

    # pd inverters
    lassign [bias_inverter XIN1 XIP1 0.5 1.9 $nmos_y $pmos_y] output input
    via metal1 metal2 $output $track(pdbo)
    lappend drops(pdbo) $output
    via metal1 metal3 $input $stack
    rect metal3 [expr {$input - 0.2}] 0 [expr {$input + 0.2}] $stack
    pin pd metal3 [expr {$input - 0.2}] 0 [expr {$input + 0.2}] 1.0

    lassign [bias_inverter XIN2 XIP2 1 5.53 $nmos_y $pmos_y] output input
    via metal1 metal2 $output $track(pdo)
    via metal1 metal2 $input $track(pdbo)
    lappend drops(pdo) $output
    lappend drops(pdbo) $input

    # vbn and vcn clamps, each beside the device that sets its line
    foreach {name x line} {XMDV 8.36 vbn XMDC 42.45 vcn} {
        lassign [bias_nmos $name 1 $x $nmos_y] drain gate
        bias_nmos_source 1 $x $nmos_y
        bias_drop $drain [expr {$nmos_y + 0.105}] $track($line)
        bias_drop $gate [expr {$nmos_y - 0.145}] $track(pdo)
        lappend drops($line) $drain
        lappend drops(pdo) $gate
    }

    # input switch, ibias straight down to the bottom edge
    set x 11.69
    lassign [bias_nmos XMSW 2 $x $nmos_y] drain gate left
    bias_nmos_left 2 $x $nmos_y $track(vbn)
    lappend drops(vbn) $left
    rect metal1 [expr {$drain - 0.115}] [expr {$nmos_y + 0.105}] [expr {$drain + 0.115}] $stack
    via metal1 metal3 $drain $stack
    rect metal3 [expr {$drain - 0.2}] 0 [expr {$drain + 0.2}] $stack
    pin ibias metal3 [expr {$drain - 0.2}] 0 [expr {$drain + 0.2}] 1.0
    bias_drop $gate [expr {$nmos_y - 0.145}] $track(pdbo)
    lappend drops(pdbo) $gate

    # vbp and vcp branch switches
    foreach {name x cut line} {XMSB 35.29 nb1 vbp XMSC 39.12 nc1 vcp} {
        lassign [bias_nmos $name 2 $x $nmos_y] drain gate left
        bias_nmos_left 2 $x $nmos_y $track($cut)
        bias_drop $drain [expr {$nmos_y + 0.105}] $track($line)
        bias_drop $gate [expr {$nmos_y - 0.145}] $track(pdbo)
        lappend drops($cut) $left
        lappend drops($line) $drain
        lappend drops(pdbo) $gate
    }

    # vcn weak diode, drain joined to the gate contact
    set x 46.865
    set y 3.015
    bias_device XMNN sky130_fd_pr__nfet_01v8 $x $y {} w 1 l 4 nf 1 guard 1 botc 0 viagb 100
    rect metal1 [expr {$x + 2.03}] [expr {$y - 1.1}] [expr {$x + 2.26}] [expr {$y - 0.5}]
    rect metal1 [expr {$x - 2.26}] [expr {$y - 0.5}] [expr {$x - 2.03}] [expr {$y + 0.735}]
    rect metal1 [expr {$x - 2.26}] [expr {$y + 0.505}] [expr {$x - 1.9}] [expr {$y + 0.735}]
    bias_drop [expr {$x - 2.145}] [expr {$y + 0.6}] $track(vcn)
    lappend drops(vcn) [expr {$x - 2.145}]

    # vbp and vcp pull-ups
    foreach {name x line} {XMUB 29.85 vbp XMUC 32.75 vcp} {
        lassign [bias_pmos $name 1 $x $pmos_y 0] drain gate
        bias_drop $drain [expr {$pmos_y - 0.105}] $track($line)
        bias_drop $gate [expr {$pmos_y + 0.145}] $track(pdbo)
        lappend drops($line) $drain
        lappend drops(pdbo) $gate
    }

    # vcp weak diode, drain joined to the gate contact
    set x 45.45
    set y [expr {13.96 + $grow}]
    bias_device XMPC sky130_fd_pr__pfet_01v8 $x $y {} w 1 l 1 nf 1 guard 1 topc 0 viagt 100
    rect metal1 [expr {$x + 0.53}] [expr {$y + 0.5}] [expr {$x + 0.76}] [expr {$y + 1.1}]
    rect metal1 [expr {$x - 0.76}] [expr {$y - 0.755}] [expr {$x - 0.53}] [expr {$y + 0.3}]
    rect metal1 [expr {$x - 0.76}] [expr {$y - 0.755}] [expr {$x - 0.4}] [expr {$y - 0.525}]
    bias_drop [expr {$x - 0.645}] [expr {$y - 0.6}] $track(vcp)
    lappend drops(vcp) [expr {$x - 0.645}]

    # One well over each PMOS group: the generated wells are too close to stand apart.
    rect nwell 0.2 [expr {13.2 + $grow}] 7.0 [expr {15.4 + $grow}]
    rect nwell 28.4 [expr {$pair_y - $pair_half - 0.96}] 47.0 [expr {15.4 + $grow}]

    # outputs up to the top edge
    foreach {net x} {pdbo 14.0 pdo 15.0 vbn 16.0 vbp 31.0 vcn 43.9 vcp 42.5} {
        via metal2 metal3 $x $track($net)
        rect metal3 [expr {$x - 0.2}] $track($net) [expr {$x + 0.2}] $height
        pin $net metal3 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
        lappend drops($net) $x
    }

    # tracks
    foreach net [array names drops] {
        set xs [lsort -real $drops($net)]
        bias_track $track($net) [lindex $xs 0] [lindex $xs end]
    }
}

# fda_core top level: block placement and wiring

# A block's cell with the lower-left of its outline at (x, y), after the turns
# given (upsidedown, sideways).
proc place {cell x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    foreach turn $args {
        $turn
    }
    move_lower_left $x $y
}

# straight wires of width w, centred on y or x
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc draw_fda_core {} {
    # The signal path runs along the centre line y = 42.5: stage 1, stage 2
    # and the feedback array, with the p side below the line. The feedback
    # array sits beside stage 2, so its output ends reach the right edge
    # directly. The error amplifier and the detector lie above, the error
    # amplifier over stage 1 so that cmc drops straight in, and the detector
    # beside it so that sense is a short wire.
    place fc_stage1 8.0 20.3 upsidedown
    place cs_stage2 62.5 12.0 upsidedown
    place fb_network 127.5 20.385
    place cm_erramp 3.5 80.0 upsidedown
    place cm_detector 106.0 83.3 sideways
    lassign [outline_of cm_detector] x1 y1 x2 y2
    set ::detector_box [list 106.0 83.3 [expr {106.0 + $x2 - $x1}] [expr {83.3 + $y2 - $y1}]]
    load fda_core

    # stage 1 outputs straight across to stage 2
    hwire metal2 57.2 62.8 29.41 0.6
    hwire metal2 57.2 62.8 55.59 0.6

    # Summing nodes: sp along the bottom channel and sn along the top one,
    # mirror images of each other, each between a vss shield and stage 2's
    # vdd rail. They leave the switches at the feedback array's west edge.
    foreach {end channel to} {33.345 8.5 38.0 51.655 76.5 47.0} {
        set x 127.0
        hwire metal3 [expr {$x - 0.3}] 128.5 $end 0.6
        vwire metal3 $x $end $channel 0.6
        via metal2 metal3 $x $channel
        hwire metal2 5.0 [expr {$x + 0.3}] $channel 0.6
        via metal2 metal3 5.0 $channel
        vwire metal3 5.0 $channel $to 0.6
        via metal2 metal3 5.0 $to
        hwire metal2 4.7 8.5 $to 0.6
    }

    # inputs from the left edge to the feedback array's west edge, above the
    # summing nodes
    foreach {name channel to} {inp 10.0 41.555 inn 75.0 43.445} {
        set x 126.0
        hwire metal2 0 [expr {$x + 0.3}] $channel 0.6
        pin $name metal2 0 [expr {$channel - 0.6}] 1.2 [expr {$channel + 0.6}]
        via metal2 metal3 $x $channel
        vwire metal3 $x $channel $to 0.6
        hwire metal3 [expr {$x - 0.3}] 128.5 $to 0.5
    }

    # gain1 straight down from the switch drivers, east of sp's drop
    vwire metal3 131.62 21.0 0 0.4
    pin gain1 metal3 131.12 0 132.12 1.0

    # shields
    foreach y {6.9 78.1} {
        hwire metal2 0.8 128.3 $y 0.8
    }
    foreach x {3.5 128.0} {
        via metal1 metal2 $x 6.9
        vwire metal1 $x 1.0 6.9 0.5
    }
    via metal2 metal4 1.3 78.1

    # Outputs: outp and outn leave the feedback array's east end, run to
    # their pins beside aop and aon, and up to the detector, whose inn pin
    # sits higher than inp's so that both routes have the same length.
    hwire metal2 173.9 189.4 28.325 1.0
    via metal2 metal3 189.0 28.325
    vwire metal3 189.0 22.755 85.87 0.8
    hwire metal2 188.6 191.0 22.755 1.2
    via metal2 metal3 189.0 22.755
    pin outp metal2 189.8 22.155 191.0 23.355
    hwire metal2 169.13 189.4 85.87 1.0
    via metal2 metal3 189.0 85.87

    hwire metal2 173.9 187.4 56.675 1.0
    via metal2 metal3 187.0 56.675
    vwire metal3 187.0 56.675 111.3 0.8
    hwire metal2 186.6 191.0 62.245 1.2
    via metal2 metal3 187.0 62.245
    pin outn metal2 189.8 61.645 191.0 62.845
    hwire metal3 168.38 187.4 111.3 1.0

    # aop and aon straight out to the right edge, past the feedback array
    hwire metal2 122.4 191.0 20.355 1.2
    hwire metal2 122.4 191.0 64.645 1.2
    pin aop metal2 189.8 19.755 191.0 20.955
    pin aon metal2 189.8 64.045 191.0 65.245

    # sense, the only wire between the error amplifier and the detector
    hwire metal2 92.0 106.9 103.5 0.6
    via metal2 metal3 106.6 103.5

    # cmc leaves the error amplifier's lower edge and drops into stage 1
    vwire metal3 60.0 80.2 65.5 0.4
    hwire metal3 34.95 60.2 65.5 0.4
    vwire metal3 35.15 65.5 64.2 0.4

    # Error amplifier bias pins out into the gap, then down over stage 2
    # between its Miller capacitors and its loads to the bottom edge
    via metal2 metal3 92.0 102.7
    vwire metal3 92.0 102.7 86.0 0.4
    via metal2 metal3 92.0 86.0
    hwire metal2 91.7 99.8 86.0 0.5
    via metal2 metal3 99.5 86.0
    vwire metal3 99.5 86.0 0 0.4
    pin vocm metal3 99.0 0 100.0 1.0
    hwire metal2 92.0 101.3 118.7 0.5
    via metal2 metal3 101.0 118.7
    vwire metal3 101.0 118.7 4.2 0.4
    hwire metal2 92.0 102.8 88.22 0.5
    via metal2 metal3 102.5 88.22
    vwire metal3 102.5 88.22 0 0.4
    pin pdb metal3 102.0 0 103.0 1.0

    # Stage 2 bias pins down the gap beside the feedback array: vbp, pd, pdb.
    # vbp runs on up to the upper bypass capacitors.
    hwire metal3 122.4 123.2 40.1 0.6
    vwire metal3 123.0 70.0 0 0.4
    foreach {y x} {42.5 124.0 38.1 125.0} {
        hwire metal2 122.4 [expr {$x + 0.3}] $y 0.5
        via metal2 metal3 $x $y
        vwire metal3 $x $y 0 0.4
    }

    # vbp bypass: four rows of PMOS capacitors, two under the feedback array
    # and their mirror images above it, so that aop and aon, sp and sn see the
    # same. Each pair lies in one well with a tap row between its rows. Gates
    # are joined on the left and out to vbp's line beside stage 2, sources,
    # drains and taps go right to the vdd strap.
    set index 1
    foreach {low tap high} {2.2 10.7 11.2 65.8 74.3 74.8} {
        rect nwell 133.7 $low 167.4 [expr {$high + 8.0}]
        foreach y [list $low $high] {
            set mid [pmos_cap XCBP$index 133.9 $y 7 16 2 133.2 166.8 134.095 168.63]
            via metal2 metal4 168.33 $mid
            incr index
        }
        rect nsubdiff 134.3 [expr {$tap - 0.3}] 166.6 [expr {$tap + 0.3}]
        rect nsubdiffcont 134.42 [expr {$tap - 0.18}] 166.48 [expr {$tap + 0.18}]
        rect locali 134.3 [expr {$tap - 0.3}] 166.6 [expr {$tap + 0.3}]
        rect viali 134.5 [expr {$tap - 0.1}] 166.4 [expr {$tap + 0.1}]
        rect metal1 134.3 [expr {$tap - 0.3}] 168.58 [expr {$tap + 0.3}]
        via metal1 metal4 168.33 $tap
        vwire metal1 133.4 [expr {$low + 0.065}] [expr {$high + 7.935}] 0.4
        set link [expr {$low < 42.5 ? 15.0 : 70.0}]
        hwire metal1 122.7 133.6 $link 0.4
        via metal1 metal3 123.0 $link
    }

    # stage 1 bias pads straight down to the bottom edge
    foreach {name x} {pd 9.615 vbn 12.34 vbp 28.7 vcp 38.85} {
        vwire metal3 $x 20.8 0 0.4
        pin $name metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }
    hwire metal1 57.2 58.6 42.5 0.6
    via metal1 metal3 58.3 42.5
    vwire metal3 58.3 42.5 0 0.4
    pin vcn metal3 57.8 0 58.8 1.0

    # bias tracks along the bottom edge: pd, vbp, vbn, pdb
    foreach {y x1 x2} {2.6 9.615 124.0 3.4 28.7 123.0 4.2 12.34 101.0 5.0 102.5 125.0} {
        hwire metal2 [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $y 0.4
        via metal2 metal3 $x1 $y
        via metal2 metal3 $x2 $y
    }

    # vss: a metal4 strap up the left edge, the bottom rail, stage 1's tap
    # column and the error amplifier's rail to the strap, stage 2's centre
    # rail down to the bottom rail, the feedback array's rails down to the
    # bottom rail and up to the detector's, and the detector's ring down to
    # the top shield
    pin vss metal4 0.3 0 2.3 136.0
    rect metal1 0 0 191.0 2.0
    via metal1 metal4 1.3 1.0
    foreach y {21.3 63.7} {
        hwire metal1 0.8 9.1 $y 1.0
        via metal1 metal4 1.3 $y
    }
    hwire metal2 0.8 5.5 135.0 1.0
    via metal2 metal4 1.3 135.0
    hwire metal1 59.5 62.8 42.5 2.0
    vwire metal1 59.75 42.5 1.0 0.5
    vwire metal1 170.0 1.0 21.385 0.5
    vwire metal1 170.0 63.615 84.3 0.5
    via metal1 metal2 108.0 78.1
    vwire metal1 108.0 78.1 84.3 0.5

    # vdd: a metal4 strap from edge to edge through the detector's west
    # margin and the feedback array, a metal4 bar along the centre line into
    # stage 1's and stage 2's rails, and the error amplifier's rail along its
    # lower edge
    pin vdd metal4 167.33 0 169.33 136.0
    hwire metal4 26.5 169.33 42.5 2.0
    via metal2 metal4 27.5 42.5
    via metal3 metal4 104.6 42.5
    hwire metal2 92.0 169.33 81.0 0.5
    via metal2 metal4 168.33 81.0
}

# kasadcdriver top level: core, bias block, supply ring and shield

# A port label of a drawn cell: its rectangle in um and its layer
proc port_of {cell name} {
    load $cell
    select top cell
    select clear
    findlabel $name
    set scale [cif scale out]
    set rect [lmap value [box values] {expr {$value * $scale}}]
    select area
    # the box may hold other labels too: take the layer of the one named
    set layer ""
    foreach label [lindex [what -list] 1] {
        if {[lindex $label 0] eq $name} { set layer [lindex $label 1] }
    }
    if {$layer eq ""} { error "no label $name in $cell" }
    select clear
    return [list {*}$rect $layer]
}

proc outline_of {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    set rect [lmap value [box values] {expr {$value * $scale}}]
    select clear
    return $rect
}

# via from a pin's own layer to metal3, for the wiring between cells
proc to_metal3 {layer x y} {
    if {$layer ne "metal3"} {
        via $layer metal3 $x $y
    }
}

set ring_width 3.0
set ring_gap 1.6
set ring_inner [expr {2 * $ring_width + $ring_gap}]
set channel_pitch 1.2
# metal5 spacing between the vss ring's bands and the cover
set cover_gap 1.6

# routing tracks of the kit's technology LEF, sky130_fd_sc_hd
array set track_pitch {metal2 0.46 metal3 0.68}
array set track_offset {metal2 0.23 metal3 0.34}

proc on_track {layer value} {
    global track_pitch track_offset
    set pitch $track_pitch($layer)
    set offset $track_offset($layer)
    return [expr {$offset + round(($value - $offset) / $pitch) * $pitch}]
}

# The macro's abstract: pin directions and uses, and every shape of a supply
# net that lies between the ring's inside and the cell's edge. layout/lef.tcl
# writes the supply pins and the obstructions of the LEF from it.
array set lef_layer {li li1 metal1 met1 metal2 met2 metal3 met3 metal4 met4 metal5 met5}
set abstract {}

proc band_rect {net layer x1 y1 x2 y2} {
    global lef_layer abstract inside
    rect $layer $x1 $y1 $x2 $y2
    lassign $inside ix1 iy1 ix2 iy2
    set parts {}
    if {$x1 < $ix1} { lappend parts [list $x1 $y1 [expr {min($x2, $ix1)}] $y2] }
    if {$x2 > $ix2} { lappend parts [list [expr {max($x1, $ix2)}] $y1 $x2 $y2] }
    set middle_x1 [expr {max($x1, $ix1)}]
    set middle_x2 [expr {min($x2, $ix2)}]
    if {$middle_x1 < $middle_x2} {
        if {$y1 < $iy1} { lappend parts [list $middle_x1 $y1 $middle_x2 [expr {min($y2, $iy1)}]] }
        if {$y2 > $iy2} { lappend parts [list $middle_x1 [expr {max($y1, $iy2)}] $middle_x2 $y2] }
    }
    foreach part $parts {
        lappend abstract [list shape $net $lef_layer($layer) {*}[lmap value $part {format %.3f $value}]]
    }
}

proc write_abstract {path} {
    global abstract inside window
    set file [open $path w]
    puts $file [list inside {*}[lmap value $inside {format %.3f $value}]]
    puts $file [list window {*}[lmap value $window {format %.3f $value}]]
    foreach entry $abstract {
        puts $file $entry
    }
    close $file
}

# A signal pin on a routing track, from the cell's edge to the ring's inside
proc edge_pin {name direction layer x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2
    lappend ::abstract [list direction $name $direction] [list use $name signal]
}

# A bottom pin: a metal3 line coming down at x_from jogs along y_via to a
# metal2 track, which runs down to the edge.
proc bottom_pin {name x_from y_via} {
    global ring_inner
    set x [on_track metal2 $x_from]
    rect metal3 [expr {min($x, $x_from) - 0.3}] [expr {$y_via - 0.3}] [expr {max($x, $x_from) + 0.3}] [expr {$y_via + 0.3}]
    via metal2 metal3 $x $y_via
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$y_via + 0.3}]
    edge_pin $name input metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $ring_inner
}

# A via4 row along a met4 strap that ends on a met5 ring side
proc via4_row {x1 x2 y net} {
    # the 1 nm slack keeps the last cut of a strap exactly 2 um wide
    for {set x [expr {$x1 + 1.0}]} {$x <= $x2 - 0.999} {set x [expr {$x + 2.0}]} {
        via metal4 metal5 $x $y $net
    }
}

proc draw_kasadcdriver {} {
    global ring_width ring_gap ring_inner channel_pitch cover_gap inside window

    # pins and outlines of the two cells
    set core [outline_of fda_core]
    set bias [outline_of bias_pd]
    foreach name {inp inn aop aon outp outn vocm gain1 vbn vcn vbp vcp pd pdb vdd vss} {
        set core_pin($name) [port_of fda_core $name]
    }
    foreach name {ibias pd vbn vcn vbp vcp pdo pdbo vdd vss} {
        set bias_pin($name) [port_of bias_pd $name]
    }
    load kasadcdriver

    # Floorplan, bottom to top: ring, bias block, bias channel, core, ring.
    # The bias block sits under the middle of the core's bias pins.
    set links {vbn vbn vcn vcn vbp vbp vcp vcp pdo pd pdbo pdb}
    set channel [expr {(([llength $links] / 2) + 1) * $channel_pitch + 1.0}]
    set margin 2.0
    set bias_width [expr {[lindex $bias 2] - [lindex $bias 0]}]
    set bias_height [expr {[lindex $bias 3] - [lindex $bias 1]}]
    set core_width [expr {[lindex $core 2] - [lindex $core 0]}]
    set core_height [expr {[lindex $core 3] - [lindex $core 1]}]
    set core_x [expr {$ring_inner + $margin}]
    set core_y [expr {$ring_inner + $margin + $bias_height + $channel}]

    # The core is raised until its centre line, about which outp and outn and
    # inp and inn are mirror images, lies halfway between two metal3 tracks, so
    # that both pins of each pair can sit on tracks as mirror images too.
    set centre [expr {([lindex $core_pin(outp) 1] + [lindex $core_pin(outp) 3]
        + [lindex $core_pin(outn) 1] + [lindex $core_pin(outn) 3]) / 4.0 - [lindex $core 1]}]
    set axis [expr {ceil(($core_y + $centre) / 0.34 - 1e-6) * 0.34}]
    set core_y [expr {$axis - $centre}]

    set strap_room 4.0
    set width [expr {$core_x + $core_width + $strap_room + $ring_inner}]
    set height [expr {$core_y + $core_height + $margin + $ring_inner}]
    set dx [expr {$core_x - [lindex $core 0]}]
    set dy [expr {$core_y - [lindex $core 1]}]
    set inside [list $ring_inner $ring_inner [expr {$width - $ring_inner}] [expr {$height - $ring_inner}]]
    lassign $::detector_box hx1 hy1 hx2 hy2
    set window [list [expr {$hx1 + $dx}] [expr {$hy1 + $dy}] [expr {$hx2 + $dx}] [expr {$hy2 + $dy}]]

    set pin_low 1e9
    set pin_high -1e9
    foreach {from to} $links {
        set x [expr {([lindex $core_pin($to) 0] + [lindex $core_pin($to) 2]) / 2.0 + $dx}]
        set pin_low [expr {min($pin_low, $x)}]
        set pin_high [expr {max($pin_high, $x)}]
    }
    set bias_x [expr {($pin_low + $pin_high) / 2.0 - $bias_width / 2.0}]
    set bias_y [expr {$ring_inner + $margin}]
    set bx [expr {$bias_x - [lindex $bias 0]}]
    set by [expr {$bias_y - [lindex $bias 1]}]

    place fda_core $core_x $core_y
    place bias_pd $bias_x $bias_y

    # Supply ring: vdd outside, vss inside, sides on metal4 and top and
    # bottom on metal5, joined by via4 at the corners. The ring is the
    # macro's power: a chip's grid lands on its sides and bands.
    set outer [list 0 0 $width $height]
    set inner [list [expr {$ring_width + $ring_gap}] [expr {$ring_width + $ring_gap}] \
        [expr {$width - $ring_width - $ring_gap}] [expr {$height - $ring_width - $ring_gap}]]
    foreach {net box} [list vdd $outer vss $inner] {
        lassign $box x1 y1 x2 y2
        band_rect $net metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2
        band_rect $net metal4 [expr {$x2 - $ring_width}] $y1 $x2 $y2
        band_rect $net metal5 $x1 $y1 $x2 [expr {$y1 + $ring_width}]
        band_rect $net metal5 $x1 [expr {$y2 - $ring_width}] $x2 $y2
        foreach x [list [expr {$x1 + $ring_width / 2.0}] [expr {$x2 - $ring_width / 2.0}]] {
            foreach y [list [expr {$y1 + $ring_width / 2.0}] [expr {$y2 - $ring_width / 2.0}]] {
                via metal4 metal5 $x $y $net
            }
        }
    }

    # Metal5 cover over the inside, a shield for the Miller plates and the
    # lag node. It is drawn apart from the vss bands, so that the vss pin stays
    # on the ring, and is tied to vss through the core's vss strap. It stays
    # open over the detector: over the MIM top plates, which are sense, it put
    # 107 fF on sense against about 85 fF of room below the shelf limit. The
    # LEF obstructs metal5 over the whole inside, window included.
    set cover [expr {$ring_inner + $cover_gap}]
    rect metal5 $cover $cover [expr {$width - $cover}] [expr {$height - $cover}]
    lassign $window hx1 hy1 hx2 hy2
    box [um $hx1] [um $hy1] [um $hx2] [um $hy2]
    erase metal5
    lassign $core_pin(vss) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0 + $dx}]
    for {set y [expr {$y1 + $dy + 2.0}]} {$y < $y2 + $dy - 2.0} {set y [expr {$y + 10.0}]} {
        via metal4 metal5 $x $y
    }

    # Core supplies: vss by two metal4 bars into the vss ring's left side, vdd
    # up under the vss band to the vdd band. The vss band is left without
    # metal4 of its own net beneath it, where a chip's vss straps come down
    # onto it: a vss strap of the core there cost pdngen a via.
    lassign $core_pin(vss) x1 y1 x2 y2
    set side [expr {$ring_width + $ring_gap + $ring_width / 2.0}]
    foreach y [list [expr {$y1 + $dy + 3.0}] [expr {$y2 + $dy - 3.0}]] {
        band_rect vss metal4 [expr {$side - 1.0}] [expr {$y - 1.0}] [expr {$x2 + $dx}] [expr {$y + 1.0}]
    }
    lassign $core_pin(vdd) x1 y1 x2 y2
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    set end [expr {$height - $ring_width / 2.0}]
    band_rect vdd metal4 $x1 [expr {$y2 + $dy - 1.0}] $x2 [expr {$end + 0.8}]
    via4_row $x1 $x2 $end vdd

    # bias block supplies out to the ring's metal4 sides
    foreach net {vdd vss} {
        lassign $bias_pin($net) x1 y1 x2 y2 layer
        set y [expr {($y1 + $y2) / 2.0 + $by}]
        set half [expr {($y2 - $y1) / 2.0}]
        if {$net eq "vdd"} {
            set ring_x [expr {$ring_width / 2.0}]
        } else {
            set ring_x [expr {$ring_width + $ring_gap + $ring_width / 2.0}]
        }
        band_rect $net $layer [expr {$ring_x - 0.8}] [expr {$y - $half}] [expr {$x1 + $bx + 0.5}] [expr {$y + $half}]
        via $layer metal4 $ring_x $y $net
    }

    # bias lines across the channel, one metal2 track each
    set track [expr {$bias_y + $bias_height + $channel_pitch}]
    foreach {from to} $links {
        lassign $bias_pin($from) x1 y1 x2 y2 layer_from
        set x_from [expr {($x1 + $x2) / 2.0 + $bx}]
        set y_from [expr {$y2 + $by}]
        lassign $core_pin($to) x1 y1 x2 y2 layer_to
        set x_to [expr {($x1 + $x2) / 2.0 + $dx}]
        set y_to [expr {$y1 + $dy}]
        to_metal3 $layer_from $x_from [expr {$y_from - 0.35}]
        to_metal3 $layer_to $x_to [expr {$y_to + 0.35}]
        vwire metal3 $x_from [expr {$y_from - 0.35}] $track 0.4
        vwire metal3 $x_to $track [expr {$y_to + 0.35}] 0.4
        via metal2 metal3 $x_from $track
        via metal2 metal3 $x_to $track
        hwire metal2 $x_from $x_to $track 0.5
        set track [expr {$track + $channel_pitch}]
    }

    # Edge pins, in the order of the schematic's ports. Left and right pins
    # are on metal3 and bottom pins on metal2, each centred on a routing track.
    # The pins of each pair are mirror images about the core's centre line.
    set via_x [expr {$ring_inner + 0.6}]
    lassign $core_pin(inp) x1 y1 x2 y2
    set pin_y(inp) [on_track metal3 [expr {($y1 + $y2) / 2.0 + $dy}]]
    set pin_y(inn) [expr {2.0 * $axis - $pin_y(inp)}]
    foreach name {inp inn} {
        lassign $core_pin($name) x1 y1 x2 y2 layer
        set y [expr {($y1 + $y2) / 2.0 + $dy}]
        rect $layer [expr {$via_x - 0.3}] [expr {$y1 + $dy}] [expr {$x1 + $dx + 0.5}] [expr {$y2 + $dy}]
        via $layer metal3 $via_x $y
        rect metal3 [expr {$via_x - 0.3}] [expr {min($y, $pin_y($name)) - 0.3}] \
            [expr {$via_x + 0.3}] [expr {max($y, $pin_y($name)) + 0.3}]
        rect metal3 0 [expr {$pin_y($name) - 0.5}] [expr {$via_x + 0.3}] [expr {$pin_y($name) + 0.5}]
        edge_pin $name input metal3 0 [expr {$pin_y($name) - 0.5}] $ring_inner [expr {$pin_y($name) + 0.5}]
    }

    # aop and aon join outp and outn by equal straps on the core's right edge
    set right_edge $width
    lassign $core_pin(outp) x1 y1 x2 y2
    set pin_y(outp) [on_track metal3 [expr {($y1 + $y2) / 2.0 + $dy}]]
    set pin_y(outn) [expr {2.0 * $axis - $pin_y(outp)}]
    foreach {driven loaded} {aop outp aon outn} {
        lassign $core_pin($driven) ax1 ay1 ax2 ay2 alayer
        lassign $core_pin($loaded) x1 y1 x2 y2 layer
        set edge [expr {$core_x + $core_width}]
        set strap_x [expr {$edge + 1.5}]
        rect $alayer [expr {$ax2 + $dx - 0.5}] [expr {$ay1 + $dy}] [expr {$strap_x + 0.5}] [expr {$ay2 + $dy}]
        rect $layer [expr {$x2 + $dx - 0.5}] [expr {$y1 + $dy}] [expr {$strap_x + 0.5}] [expr {$y2 + $dy}]
        set ya [expr {($ay1 + $ay2) / 2.0 + $dy}]
        set yb [expr {($y1 + $y2) / 2.0 + $dy}]
        set yp $pin_y($loaded)
        if {$alayer ne "metal3"} { via $alayer metal3 $strap_x $ya }
        if {$layer ne "metal3"} { via $layer metal3 $strap_x $yb }
        vwire metal3 $strap_x [expr {min($ya, $yb, $yp)}] [expr {max($ya, $yb, $yp)}] 1.0
        rect metal3 [expr {$strap_x - 0.5}] [expr {$yp - 0.5}] $right_edge [expr {$yp + 0.5}]
        edge_pin $loaded output metal3 [expr {$right_edge - $ring_inner}] [expr {$yp - 0.5}] $right_edge [expr {$yp + 0.5}]
    }

    # bottom pins come down on metal3 to just inside the ring
    set via_y [expr {$ring_inner + 0.5}]

    # vocm straight down past the bias block, or round its right side
    lassign $core_pin(vocm) x1 y1 x2 y2 layer
    set x [expr {($x1 + $x2) / 2.0 + $dx}]
    set half [expr {max(0.5, ($x2 - $x1) / 2.0)}]
    if {$x + $half > $bias_x - 1.0 && $x - $half < $bias_x + $bias_width + 1.0} {
        set jog [on_track metal2 [expr {$bias_x + $bias_width + 2.0}]]
        to_metal3 $layer $x [expr {$y1 + $dy + 0.35}]
        vwire metal3 $x [expr {$y1 + $dy + 0.35}] $track 0.4
        via metal2 metal3 $x $track
        hwire metal2 $x $jog $track 0.5
        via metal2 metal3 $jog $track
        vwire metal3 $jog $via_y $track 1.0
        bottom_pin vocm $jog $via_y
    } else {
        to_metal3 $layer $x [expr {$y1 + $dy + 0.35}]
        vwire metal3 $x $via_y [expr {$y1 + $dy + 0.35}] 0.4
        bottom_pin vocm $x $via_y
    }

    # ibias and pd leave the bias block on narrow metal3
    foreach name {ibias pd} {
        lassign $bias_pin($name) x1 y1 x2 y2 layer
        set x [expr {($x1 + $x2) / 2.0 + $bx}]
        rect $layer [expr {$x1 + $bx}] $via_y [expr {$x2 + $bx}] [expr {$y1 + $by + 0.5}]
        bottom_pin $name $x $via_y
    }

    # gain1 straight down from the core, right of the bias block
    lassign $core_pin(gain1) x1 y1 x2 y2 layer
    set x [expr {($x1 + $x2) / 2.0 + $dx}]
    to_metal3 $layer $x [expr {$y1 + $dy + 0.35}]
    vwire metal3 $x $via_y [expr {$y1 + $dy + 0.35}] 0.4
    bottom_pin gain1 $x $via_y

    # Supply ports on the left sides of the two rings. The LEF's supply pins
    # are the whole ring, from the abstract.
    pin vdd metal4 0 0 $ring_width $height
    pin vss metal4 [expr {$ring_width + $ring_gap}] [expr {$ring_width + $ring_gap}] \
        $ring_inner [expr {$height - $ring_width - $ring_gap}]
    lappend ::abstract {direction vdd inout} {use vdd power} {direction vss inout} {use vss ground}
}

# Each block is drawn into its own cell, then placed and wired in the top cells.
foreach block {fb_network fc_stage1 cs_stage2 cm_detector cm_erramp bias_pd} {
    load $block
    draw_$block
}
load fda_core
draw_fda_core
load kasadcdriver
draw_kasadcdriver
# Magic writes the rpm implant of the high-resistance poly cells (a bloat-all layer)
# only in the first gds write of a session, so each run writes the one cell that
# the environment's CELL names.
load $::env(CELL)
select top cell
gds write $::env(CELL).gds
if {$::env(CELL) eq "kasadcdriver"} {
    write_abstract kasadcdriver.abstract
}
quit -noprompt
