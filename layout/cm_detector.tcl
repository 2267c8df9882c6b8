# cm_detector: R1/R2 strip array and the two MIMs

# Place a generated device with the lower-left of its bounding box at
# (x, y), after the given turns (clockwise 90, sideways).
proc detector_place {name generator x y turns args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    foreach turn $turns {
        eval $turn
    }
    set bounds [box values]
    set scale [cif scale out]
    move [um [expr {$x - [lindex $bounds 0] * $scale}]] [um [expr {$y - [lindex $bounds 1] * $scale}]]
    select clear
}

# A horizontal metal1 stub at height y
proc detector_stub {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
}

proc draw_cm_detector {} {
    set width 164.33
    set height 41.2
    set left 3.3
    set bottom 0.735
    set right [expr {$left + 155.82}]
    for {set row 0} {$row < 8} {incr row} {
        set y($row) [expr {$bottom + 1.005 + $row * 0.83}]
    }
    set west [expr {$left + 1.9}]
    set east [expr {$right - 1.9}]

    # Strips, bottom to top: D R1a R2a R2b R1b R1c R2c D
    detector_place strips sky130_fd_pr__res_high_po_0p35 $left $bottom {{clockwise 90}} \
        w 0.35 l 150 nx 8 guard 1

    # Dummies shorted to the guard ring, so LVS drops them
    foreach row {0 7} {
        rect li [expr {$left + 0.18}] [expr {$y($row) - 0.15}] [expr {$left + 1.0}] [expr {$y($row) + 0.15}]
        rect li [expr {$right - 1.0}] [expr {$y($row) - 0.15}] [expr {$right - 0.18}] [expr {$y($row) + 0.15}]
    }

    # Guard ring to the vss rail
    pin vss metal1 0 0 $width 2.0
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.9} {set x [expr {$x + 4.0}]} {
        via li metal1 $x [expr {$bottom + 0.265}]
    }

    # Neighbouring ends joined at the contacts: r1b west, r2a east
    foreach {x low high} [list $west 4 5 $east 2 3] {
        rect metal1 [expr {$x - 0.3}] [expr {$y($low) - 0.125}] [expr {$x + 0.3}] [expr {$y($high) + 0.125}]
    }

    # r2b west and r1a east, outside the guard ring
    foreach {x1 x2 low high} [list $west 2.4 3 6 $east 160.0 1 4] {
        detector_stub $x1 $x2 $y($low)
        detector_stub $x1 $x2 $y($high)
        rect metal1 [expr {$x2 - 0.25}] $y($low) [expr {$x2 + 0.25}] $y($high)
    }

    # MIMs, top plates facing each other. C1 is mirrored so that its
    # bottom-plate via strip goes to the far side.
    set mim_bottom 11.3
    set c1_left 104.11
    set c2_left 134.97
    detector_place c1 sky130_fd_pr__cap_mim_m3_1 $c1_left $mim_bottom sideways w 27 l 27
    detector_place c2 sky130_fd_pr__cap_mim_m3_1 $c2_left $mim_bottom {} w 27 l 27
    set mim_top [expr {$mim_bottom + 27.4}]

    # out, from the R1c and R2c ends up to the top plates. The metal3 pin
    # stays 1.2 um below the bottom plates (capm.2b_a, capm.11).
    set out_x 161.0
    set out_y 9.5
    rect metal1 $east [expr {$y(5) - 0.125}] [expr {$out_x + 0.25}] [expr {$y(6) + 0.125}]
    rect metal1 [expr {$out_x - 0.25}] $y(6) [expr {$out_x + 0.25}] $out_y
    via metal1 metal4 $out_x $out_y
    rect metal3 $out_x 9.25 [expr {$width - 1.2}] 9.75
    pin out metal3 [expr {$width - 1.2}] 9.0 $width 10.0
    rect metal4 [expr {$out_x - 0.35}] $out_y [expr {$out_x + 0.35}] [expr {$mim_bottom + 1.0}]

    # top plates joined across the gap
    rect metal4 [expr {$c2_left - 3.0}] 24.0 [expr {$c2_left + 1.0}] 26.0

    # inp: west end of R1a to its pin and along the top of the strips to the C1 bottom plate
    set inp_y 9.5
    detector_stub $west 0.6 $y(1)
    via metal1 metal2 0.6 $y(1)
    pin inp metal2 0 [expr {$y(1) - 0.5}] 1.2 [expr {$y(1) + 0.5}]
    rect metal2 0.35 $y(1) 0.85 $inp_y
    rect metal2 0.35 [expr {$inp_y - 0.25}] 110.0 [expr {$inp_y + 0.25}]
    via metal2 metal3 110.0 $inp_y
    rect metal3 109.7 $inp_y 110.3 [expr {$mim_bottom + 0.5}]

    # inn: west end of R2a up the west side and along the top edge to the C2 bottom plate
    set inn_y [expr {$height - 0.5}]
    detector_stub $west 1.6 $y(2)
    rect metal1 1.35 [expr {$y(2) - 0.25}] 1.85 $inn_y
    via metal1 metal2 1.6 $inn_y
    pin inn metal2 0 [expr {$height - 1.0}] 1.2 $height
    rect metal2 0 [expr {$inn_y - 0.25}] 150.0 [expr {$inn_y + 0.25}]
    via metal2 metal3 150.0 $inn_y
    rect metal3 149.7 [expr {$mim_top - 0.5}] 150.3 $inn_y
}
