# drawing helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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

# via stack: cut size and the metal pad around it, per cut layer
array set cut_above {li viali metal1 via1 metal2 via2 metal3 via3 metal4 via4}
array set layer_above {li metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4 metal5}
array set cut_half {viali 0.1 via1 0.15 via2 0.16 via3 0.2 via4 0.6}
array set pad_half {viali 0.2 via1 0.25 via2 0.3 via3 0.35 via4 0.8}

# A via stack from layer "from" up to layer "to", centred on (x, y).
proc via {from to x y} {
    global cut_above layer_above cut_half pad_half
    set layer $from
    while {$layer ne $to} {
        set next $layer_above($layer)
        set cut $cut_above($layer)
        set p $pad_half($cut)
        set c $cut_half($cut)
        rect $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect $next [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        set layer $next
    }
}

# A port label on a drawn shape of the current cell.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
