# LEF abstract of the drawn macro, from its GDS and the layout script's abstract

gds read ../gds/kasadcdriver.gds
load kasadcdriver
select top cell

# pin directions and uses, supply shapes and the ring's inside
set supply_shapes [dict create]
set uses [dict create]
set inside ""
set file [open ../gds/kasadcdriver.abstract]
foreach line [split [read $file] \n] {
    switch -- [lindex $line 0] {
        direction { port [lindex $line 1] class [lindex $line 2] }
        use {
            port [lindex $line 1] use [lindex $line 2]
            dict set uses [lindex $line 1] [lindex $line 2]
        }
        shape { dict lappend supply_shapes [lindex $line 1] [lrange $line 2 end] }
        inside { set inside [lrange $line 1 end] }
        window - "" {}
        default { error "unread line in the abstract: $line" }
    }
}
close $file
if {[llength $inside] != 4 || [dict size $supply_shapes] != 2} {
    error "the abstract has no inside box or not two supply nets"
}

lef write magic.lef -hide

# Magic writes each supply pin as the shapes joined to its label on one layer,
# and one obstruction per layer over the whole cell, ring included, which no
# chip grid can land on. So its supply pins and obstructions are replaced: the
# supply pins by the ring and every other supply shape outside the ring's
# inside, the obstructions by one rectangle per layer over that inside.
set file [open magic.lef]
set lines [split [read $file] \n]
close $file
set out [open kasadcdriver.lef w]
set skip ""
set obstructed {}
foreach line $lines {
    set words [string map {";" ""} $line]
    if {$skip ne ""} {
        if {$skip eq "END" && [lindex $words 0] eq "LAYER"} { lappend obstructed [lindex $words 1] }
        if {[string trim $line] eq $skip} { set skip "" }
        continue
    }
    if {[lindex $words 0] eq "PIN" && [dict exists $supply_shapes [lindex $words 1]]} {
        set skip "END [lindex $words 1]"
        continue
    }
    if {[string trim $line] eq "OBS"} {
        set skip "END"
        continue
    }
    if {[string trim $line] eq "END kasadcdriver"} {
        foreach net [dict keys $supply_shapes] {
            set use [string toupper [dict get $uses $net]]
            puts $out "  PIN $net\n    DIRECTION INOUT ;\n    USE $use ;\n    PORT"
            set layer ""
            foreach shape [lsort -index 0 [dict get $supply_shapes $net]] {
                if {[lindex $shape 0] ne $layer} {
                    set layer [lindex $shape 0]
                    puts $out "      LAYER $layer ;"
                }
                puts $out "        RECT [join [lrange $shape 1 4]] ;"
            }
            puts $out "    END\n  END $net"
        }
        if {$obstructed eq {}} { error "Magic wrote no obstruction" }
        puts $out "  OBS"
        foreach layer $obstructed {
            puts $out "      LAYER $layer ;\n        RECT [join $inside] ;"
        }
        puts $out "  END"
    }
    puts $out $line
}
close $out
quit -noprompt
