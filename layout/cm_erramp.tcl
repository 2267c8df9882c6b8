# cm_erramp: common-mode error amplifier with its lag network

# A generated device with its lower-left corner at (x, y).
proc erramp_device {name generator x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$args
}

# via1 on a 0.23 um source/drain stripe
proc erramp_cut {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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

    # Lag capacitors, bottom plates abutting in a 2x2 block. The rows are
    # spread by 1.2 um for the capm spacing and the gap is filled on metal3.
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

    # top plates up to the vdd rail
    rect metal4 1.0 52.5 24.0 55.35
    rect metal4 27.0 52.5 50.0 55.35
    rect metal4 1.0 54.4 50.0 55.35
    foreach x {5.0 15.0 30.0 45.0} {
        via metal2 metal4 $x 55.0
    }

    # Mirror degeneration and lag resistors, one body each, left to right:
    # RLAG2 RLAG1 RM1B RM1A RM2A RM2B
    erramp_device XRES sky130_fd_pr__res_high_po_1p41 53.5 4.0 l 42.3 nx 6 guard 0
    rect metal1 53.55 4.03 56.75 6.135
    rect metal1 57.33 4.03 60.53 6.135
    rect metal1 61.11 4.03 64.31 6.135
    rect metal1 59.22 48.325 62.42 50.43
    rect metal1 59.5 50.43 62.1 54.0

    # lag node to the bottom plates
    rect metal3 52.22 48.7 54.505 50.1
    via metal1 metal3 54.205 49.4

    # mirror row: dummy, A, B, B, A, dummy
    set devices {XMD1 66.0 XMM1A 67.5 XMM2A 69.0 XMM2B 70.5 XMM1B 72.0 XMD2 73.5}
    foreach {name x} $devices {
        erramp_device $name sky130_fd_pr__pfet_01v8 $x 48.0 w 2.5 l 0.2 nf 1 guard 0 topc 1 botc 0
    }
    foreach x {66.0 73.5} {
        rect metal1 [expr {$x + 0.21}] 50.6 [expr {$x + 0.93}] 54.0
    }
    rect metal1 67.925 51.015 72.715 51.245
    rect metal1 69.7 50.81 70.94 51.85
    via metal1 metal3 70.32 51.6
    rect nwell 65.6 47.2 77.2 56.0
    erramp_tap nsub 66.0 54.6 76.8 55.4

    # mirror sources and drains
    foreach {x y} {56.095 48.6 67.825 48.6 72.815 48.6 75.925 48.6
                   57.985 49.4 68.315 49.4 72.325 49.4
                   63.655 50.2 69.325 50.2 71.315 50.2} {
        erramp_cut $x $y
    }
    rect metal2 55.965 48.4 76.055 48.8
    rect metal2 57.855 49.2 72.455 49.6
    rect metal2 63.525 50.0 71.445 50.4

    # power-down pull-up on out
    erramp_device XMPU sky130_fd_pr__pfet_01v8 75.6 47.6 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    rect metal1 76.25 49.1 76.48 54.0
    rect metal1 76.0 47.665 77.45 47.895
    via metal1 metal2 77.2 47.78
    rect metal2 76.95 47.58 89.0 47.98
    pin pdb metal2 88.0 47.28 89.0 48.28

    # input pair, dummy A B B A dummy, tail diffusion shared in the middle
    erramp_device XMED1 sky130_fd_pr__nfet_01v8 73.0 29.0 w 2.5 l 2 nf 1 guard 0 topc 1 botc 0
    erramp_device XME12 sky130_fd_pr__nfet_01v8 76.08 29.0 w 2.5 l 2 nf 4 guard 0 topc 1 botc 0
    erramp_device XMED2 sky130_fd_pr__nfet_01v8 86.03 29.0 w 2.5 l 2 nf 1 guard 0 topc 1 botc 0
    foreach x {73.0 86.03} {
        rect metal1 [expr {$x + 0.03}] 31.4 [expr {$x + 2.55}] 32.02
    }
    foreach x {73.145 75.435 78.515 83.095 86.175 88.465} {
        erramp_cut $x 29.5
    }
    rect metal2 73.015 29.3 88.595 29.7
    foreach x {76.225 85.385} {
        erramp_cut $x 30.3
    }
    rect metal2 70.02 30.1 85.515 30.5
    via metal2 metal3 70.32 30.3
    rect metal3 70.12 30.3 70.52 51.6
    erramp_cut 80.805 31.1
    rect metal2 74.9 30.9 80.935 31.3

    # output, from the mirror down to the pair
    rect metal2 74.9 30.9 75.3 48.8
    rect metal2 74.9 39.8 89.0 40.2
    pin out metal2 88.0 39.5 89.0 40.5

    # vs on the middle fingers, vref on the outer ones
    rect metal1 78.68 31.79 82.93 32.02
    rect metal1 80.58 31.79 81.03 32.66
    erramp_cut 80.805 32.5
    rect metal2 80.675 32.3 89.0 32.7
    pin vs metal2 88.0 32.2 89.0 32.8
    foreach x {76.39 83.26} {
        rect metal1 $x 31.79 [expr {$x + 1.96}] 33.66
        erramp_cut [expr {$x + 0.98}] 33.3
    }
    rect metal2 77.24 33.1 89.0 33.5
    pin vref metal2 88.0 33.0 89.0 33.6

    # tail source below the pair, on a substrate tap strip
    erramp_device XMET sky130_fd_pr__nfet_01v8 78.37 23.0 w 5 l 1 nf 1 guard 0 topc 0 botc 1
    rect metal1 78.4 28.44 78.63 29.13
    erramp_tap psub 81.3 0.6 81.9 28.5
    rect metal1 81.2 0 82.0 28.5
    erramp_cut 79.805 24.0
    erramp_cut 81.6 24.0
    rect metal2 79.675 23.8 81.73 24.2
    rect metal1 78.68 22.0 79.64 23.28
    erramp_cut 79.16 22.3
    rect metal2 79.03 22.1 89.0 22.5
    pin vbn metal2 88.0 21.8 89.0 22.8
}
