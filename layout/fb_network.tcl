# fb_network: Rin and Rf units in one common-centroid array

# Place a generated strip array turned to run along x, lower-left of its
# bounding box at (x, y).
proc fb_network_array {name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$args
    select cell $name
    clockwise 90
    set bounds [box values]
    set scale [cif scale out]
    move [um [expr {$x - [lindex $bounds 0] * $scale}]] [um [expr {$y - [lindex $bounds 1] * $scale}]]
    select clear
}

# A metal1 stub along y = row, from x1 to a via1 at x2.
proc fb_network_stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
    via metal1 metal2 $x2 $y
}

proc draw_fb_network {} {
    set width 58.25
    set height 25.6
    set left 3.3
    set bottom 0.735
    set length 48.12
    set right [expr {$left + $length}]
    set pitch 1.89
    for {set row 0} {$row < 12} {incr row} {
        set y($row) [expr {$bottom + 1.535 + $row * $pitch}]
    }

    # Array, bottom to top: D Rfp Rfn Rfp Rfn Rinp Rinn Rfp Rfn Rfp Rfn D
    fb_network_array units $left $bottom w 1.41 l 42.3 nx 12 guard 1

    # Contact centres on the two ends
    set west [expr {$left + 1.9}]
    set east [expr {$right - 1.9}]

    # Dummies shorted to the guard ring, so LVS drops them
    foreach row {0 11} {
        rect li [expr {$left + 0.18}] [expr {$y($row) - 0.5}] [expr {$left + 1.0}] [expr {$y($row) + 0.5}]
        rect li [expr {$right - 1.0}] [expr {$y($row) - 0.5}] [expr {$right - 0.18}] [expr {$y($row) + 0.5}]
    }

    # Guard ring to the vss rail
    pin vss metal1 0 0 $width 2.0
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.9} {set x [expr {$x + 2.0}]} {
        via li metal1 $x [expr {$bottom + 0.265}]
    }

    # West columns: fp1, fp3 on one track and fn1, fn3 on the other
    set track_p 1.8
    set track_n 2.6
    foreach {track first second} [list $track_p 1 3 $track_p 7 9 $track_n 2 4 $track_n 8 10] {
        fb_network_stub $west $track $y($first)
        fb_network_stub $west $track $y($second)
        rect metal2 [expr {$track - 0.25}] $y($first) [expr {$track + 0.25}] $y($second)
    }

    # Inputs
    fb_network_stub $west 0.6 $y(5)
    fb_network_stub $west 0.6 $y(6)
    pin inp metal2 0 [expr {$y(5) - 0.6}] 1.2 [expr {$y(5) + 0.6}]
    pin inn metal2 0 [expr {$y(6) - 0.6}] 1.2 [expr {$y(6) + 0.6}]

    # East columns: fp2, fn2, sp, sn
    set columns [list 52.2 {3 7} 53.0 {4 8} 53.8 {5 9} 54.6 {6 10}]
    foreach {track rows} $columns {
        foreach row $rows {
            fb_network_stub $east $track $y($row)
        }
    }
    rect metal2 51.95 $y(3) 52.45 $y(7)
    rect metal2 52.75 $y(4) 53.25 $y(8)
    rect metal2 53.55 [expr {$y(4) - 0.25}] 54.05 $y(9)
    rect metal2 54.35 $y(6) 54.85 $y(10)

    # Summing nodes out on the east edge, sp level with row 4 and sn with row 7
    rect metal2 53.8 [expr {$y(4) - 0.25}] [expr {$width - 1.2}] [expr {$y(4) + 0.25}]
    rect metal2 54.6 [expr {$y(7) - 0.25}] [expr {$width - 1.2}] [expr {$y(7) + 0.25}]
    pin sp metal2 [expr {$width - 1.2}] [expr {$y(4) - 0.6}] $width [expr {$y(4) + 0.6}]
    pin sn metal2 [expr {$width - 1.2}] [expr {$y(7) - 0.6}] $width [expr {$y(7) + 0.6}]

    # Both outputs leave the bottom edge, outn on metal2 and outp beside it on
    # metal3, so that neither runs past the summing nodes.
    set out_track 56.7
    fb_network_stub $east $out_track $y(1)
    rect metal2 56.2 0 57.2 $y(1)
    pin outn metal2 56.2 0 57.2 1.0

    rect metal1 $east [expr {$y(2) - 0.25}] $out_track [expr {$y(2) + 0.25}]
    via metal1 metal3 $out_track $y(2)
    rect metal3 [expr {$out_track - 0.35}] [expr {$y(2) - 0.35}] $width [expr {$y(2) + 0.35}]
    rect metal3 57.45 0 $width [expr {$y(2) + 0.35}]
    pin outp metal3 57.45 0 $width 1.0
}
