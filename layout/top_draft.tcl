# fda_core top level: block placement and wiring

# A block's cell with the lower-left of its outline at (x, y), after the turns
# given (upsidedown, sideways).
proc place {cell x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    foreach turn $args {
        $turn
    }
    set bounds [box values]
    set scale [cif scale out]
    move [um [expr {$x - [lindex $bounds 0] * $scale}]] [um [expr {$y - [lindex $bounds 1] * $scale}]]
    select clear
}

# straight wires of width w, centred on y or x
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc draw_fda_core {} {
    # Row one holds the signal path, row two the error amplifier and the
    # detector. Stage 1 and stage 2 are turned upside down so that sp sits
    # below sn like the feedback array's pins, and cmc leaves stage 1 towards
    # the error amplifier. The error amplifier is turned over so that its vs pin
    # is the highest one that leaves downwards, and no wire crosses sense.
    place fb_network 7.0 27.3
    place fc_stage1 70.25 14.0 upsidedown
    place cs_stage2 124.75 9.68 upsidedown
    place cm_erramp 3.4 75.0 upsidedown
    place cm_detector 97.5 89.0 sideways

    # summing nodes
    foreach {from to jog} {37.13 35.5 67.5 42.8 44.5 67.5} {
        hwire metal2 64.65 $jog $from 0.6
        vwire metal2 $jog $from $to 0.6
        hwire metal2 [expr {$jog - 0.3}] 70.75 $to 0.6
    }

    # stage 1 outputs straight across to stage 2
    hwire metal2 119.5 125.2 27.0 0.6
    hwire metal2 119.5 125.2 53.1 0.6

    # sense, the only wire between the error amplifier and the detector
    hwire metal2 92.0 98.1 98.5 0.6
    via metal2 metal3 98.1 98.5

    # cmc straight down into stage 1
    hwire metal2 92.0 93.5 91.0 0.5
    via metal2 metal3 93.2 91.0
    vwire metal3 93.2 91.0 65.5 0.4

    # vref and vbn leave downwards beside cmc; vbn crosses the sense wire on
    # metal3, a bias line on a quiet node.
    hwire metal2 92.0 95.1 97.7 0.5
    via metal2 metal3 94.8 97.7
    vwire metal3 94.8 97.7 72.5 0.4
    via metal2 metal3 94.8 72.5
    hwire metal2 94.5 188.8 72.5 0.5
    hwire metal2 92.0 96.3 108.7 0.5
    via metal2 metal3 96.0 108.7
    vwire metal3 96.0 108.7 73.5 0.4
    via metal2 metal3 96.0 73.5
    hwire metal2 95.7 189.8 73.5 0.5

    # pdb runs under the detector to the bias column
    hwire metal2 92.0 187.8 83.22 0.5

    # bias column right of stage 2: pdb, vref, vbn, pd, vbp
    via metal2 metal3 187.5 83.22
    vwire metal3 187.5 83.22 0 0.4
    via metal2 metal3 188.5 72.5
    vwire metal3 188.5 72.5 0 0.4
    via metal2 metal3 189.5 73.5
    vwire metal3 189.5 73.5 7.25 0.4
    via metal2 metal3 189.5 7.25
    hwire metal2 184.5 187.8 35.8 0.6
    via metal2 metal3 187.5 35.8
    hwire metal2 184.5 190.8 40.18 0.5
    via metal2 metal3 190.5 40.18
    vwire metal3 190.5 40.18 5.25 0.4
    via metal2 metal3 190.5 5.25
    via metal2 metal3 184.15 37.78
    hwire metal2 183.85 191.8 37.78 0.5
    via metal2 metal3 191.5 37.78
    vwire metal3 191.5 37.78 6.25 0.4
    via metal2 metal3 191.5 6.25

    # stage 1 bias pads down to the bottom edge, joined to their tracks
    foreach {name x} {pd 71.865 vbn 74.59 vbp 86.75 vcp 96.9 vcn 100.55} {
        vwire metal3 $x 14.5 0 0.4
        pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
    foreach {x y end} {71.865 5.25 190.8 86.75 6.25 191.8 74.59 7.25 189.8} {
        via metal2 metal3 $x $y
        hwire metal2 [expr {$x - 0.3}] $end $y 0.5
    }
    pin pdb metal3 187.3 0 187.7 1.0
    pin vocm metal3 188.3 0 188.7 1.0

    # Outputs: the feedback array's ends run along the bottom to the detector.
    # outn takes the outer track so the two never cross.
    vwire metal2 63.7 27.8 2.5 1.0
    hwire metal2 63.2 265.9 2.5 1.0
    vwire metal3 64.85 27.8 4.0 0.8
    via metal2 metal3 64.85 4.0
    hwire metal2 64.55 263.9 4.0 1.0
    via metal2 metal3 263.5 4.0
    vwire metal3 263.5 4.0 91.57 0.8
    hwire metal2 260.63 263.9 91.57 1.0
    via metal2 metal3 263.5 91.57
    via metal2 metal3 265.5 2.5
    vwire metal3 265.5 2.5 129.7 0.8
    hwire metal2 260.63 265.9 129.7 1.0
    via metal2 metal3 265.5 129.7
    pin outp metal3 263.1 8.0 263.9 9.0
    pin outn metal3 265.1 8.0 265.9 9.0
    pin aop metal2 183.55 17.435 184.75 18.635
    pin aon metal2 183.55 61.725 184.75 62.925

    # inputs out to the left edge
    hwire metal2 0 8.2 39.02 1.2
    hwire metal2 0 8.2 40.91 1.2
    pin inp metal2 0 38.42 1.2 39.62
    pin inn metal2 0 40.31 1.2 41.51

    # vss: bottom rail, a metal4 column up the left edge to the error
    # amplifier's rail, the feedback array's rail into stage 1's tap strip,
    # and a metal1 strap from the detector through stage 2's centre rail
    rect metal1 0 0 266.0 2.0
    pin vss metal1 3.0 0 6.0 2.0
    vwire metal4 1.3 0.2 130.5 1.6
    via metal1 metal4 1.3 1.0
    hwire metal1 0.5 70.6 28.3 2.0
    via metal1 metal4 1.3 28.3
    hwire metal4 0.5 80.0 130.0 1.0
    foreach x {63.4 78.4} {
        via metal2 metal4 $x 130.0
    }
    vwire metal1 70.9 14.5 0 0.9
    vwire metal1 196.0 90.0 0 2.0
    hwire metal1 184.5 196.0 40.18 3.0

    # vdd: a metal4 strap from the error amplifier's rail through stage 1's
    # centre rail to the bottom bus, and stage 2's rails down to it
    rect metal4 3.0 3.0 200.0 5.0
    pin vdd metal4 3.0 3.0 6.0 5.0
    vwire metal4 89.75 76.0 3.0 2.0
    via metal2 metal4 89.75 76.0
    via metal2 metal4 89.75 40.0
    via metal3 metal4 166.85 11.18
    vwire metal4 166.85 11.18 3.0 1.0
}
