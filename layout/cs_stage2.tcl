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
    set ya [stage2_y $y1]
    set yb [stage2_y $y2]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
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

    # nulling resistor, ring tied down to the vss rail
    stage2_device RZ$index sky130_fd_pr__res_high_po_1p41 4.4 48.4 l 3 viagr 100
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
    stage2_via metal1 metal4 4.4 50.9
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
    pin vdd metal1 0 58.0 60.0 61.0
    pin vdd metal1 0 0 60.0 3.0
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
