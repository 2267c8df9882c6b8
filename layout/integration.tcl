# The macro in the microcontroller's flow, in small: floorplan, power grid, pins and routing

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc check {script} {
    if {[catch {uplevel 1 $script} message]} {
        fail $message
    }
}

# One line per figure. A failed check is noted and the run goes on, so that every
# figure is printed before the exit.
set failures 0
proc report {name passed text} {
    global failures
    if {$passed} {
        puts "check $name: $text"
    } else {
        puts "check $name: $text FAILED"
        incr failures
    }
}

proc count_markers {file} {
    set channel [open $file]
    set count [regexp -all -line {^violation type:} [read $channel]]
    close $channel
    return $count
}

proc um {dbu} {
    return [format %.3f [ord::dbu_to_microns $dbu]]
}

proc ceil_to {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

proc inside {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 >= $bx0 && $ay0 >= $by0 && $ax1 <= $bx1 && $ay1 <= $by1}]
}

# pin shapes of the macro's terminal in die coordinates, as {layer x0 y0 x1 y1}; the
# macro is placed unrotated
proc pin_shapes {instance name} {
    lassign [$instance getOrigin] x y
    set shapes {}
    foreach mpin [[[$instance getMaster] findMTerm $name] getMPins] {
        foreach box [$mpin getGeometry] {
            lappend shapes [list [[$box getTechLayer] getName] \
                [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}] \
                [expr {[$box xMax] + $x}] [expr {[$box yMax] + $y}]]
        }
    }
    return $shapes
}

# metal shapes of a routed wire, vias taken apart into their layers' boxes
proc wire_shapes {wire} {
    set shapes {}
    set paths [odb::dbWirePathItr]
    $paths begin $wire
    set path [odb::dbWirePath]
    set path_shape [odb::dbWirePathShape]
    while {[$paths getNextPath $path]} {
        while {[$paths getNextShape $path_shape]} {
            set shape [$path_shape cget -shape]
            if {[$shape isVia]} {
                set boxes [$shape getViaBoxes]
            } else {
                set boxes [list $shape]
            }
            foreach box $boxes {
                set layer [$box getTechLayer]
                if {$layer ne "NULL"} {
                    lappend shapes [list [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                }
            }
        }
    }
    return $shapes
}

set_thread_count 1

set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set macro_lef build/lef/kasadcdriver.lef
set netlist build/integration/kasadcdriver_wrapper.v
set out build/integration

# views
foreach file [list $tech_lef $macro_lef $netlist] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}
check {read_lef $tech_lef}
check {read_lef $macro_lef}
check {read_verilog $netlist}
check {link_design kasadcdriver_wrapper}

set block [ord::get_db_block]
set instance [$block findInst driver]
if {$instance eq "NULL"} {
    fail "the wrapper has no macro instance driver"
}
set master [$instance getMaster]

# every port of the Verilog view a pin of the LEF, the supplies with their USE
set supplies {vdd POWER vss GROUND}
set signals {inp inn outp outn vocm ibias pd gain1}
foreach name [concat $signals [dict keys $supplies]] {
    if {[$master findMTerm $name] eq "NULL"} {
        fail "the LEF has no pin $name"
    }
}
if {[llength [$master getMTerms]] != 10} {
    fail "the LEF has [llength [$master getMTerms]] pins, the Verilog view 10"
}
dict for {name use} $supplies {
    set type [[$master findMTerm $name] getSigType]
    if {$type ne $use} {
        fail "pin $name has USE $type, a power grid needs USE $use"
    }
}

# Floorplan
# The track grids start at the die origin, so the macro's origin is put on a multiple
# of the met4 pitch (two sites) and of the row height: a pin that the LEF centres on
# the kit's tracks then lands on a track here.
set site NULL
foreach library [[ord::get_db] getLibs] {
    if {[$library findSite unithd] ne "NULL"} {
        set site [$library findSite unithd]
    }
}
if {$site eq "NULL"} {
    fail "the technology LEF has no site unithd"
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set margin [ord::microns_to_dbu 40]
set core_space [ord::microns_to_dbu 10]
set halo [ord::microns_to_dbu 10]
set width [$master getWidth]
set height [$master getHeight]

set macro_x [ceil_to $margin [expr {2 * $site_width}]]
set macro_y [ceil_to $margin $row_height]
set die_x [ceil_to [expr {$macro_x + $width + $margin}] $site_width]
set die_y [ceil_to [expr {$macro_y + $height + $margin}] $row_height]
set core_x [ceil_to $core_space $site_width]
set core_y [ceil_to $core_space $row_height]
check {initialize_floorplan -site unithd \
    -die_area [list 0 0 [um $die_x] [um $die_y]] \
    -core_area [list [um $core_x] [um $core_y] [um [expr {$die_x - $core_x}]] [um [expr {$die_y - $core_y}]]]}
check {make_tracks}
check {place_macro -macro_name driver -location [list [um $macro_x] [um $macro_y]] -orientation R0 -exact}
check {cut_rows -halo_width_x [um $halo] -halo_width_y [um $halo]}
puts "check macro: [$master getName] [um $width] x [um $height] um at ([um $macro_x], [um $macro_y]), rows cut [um $halo] um round it"

# signal pins on the track grid of their layer
set aligned 0
foreach name $signals {
    set on_track 1
    foreach shape [pin_shapes $instance $name] {
        lassign $shape layer x0 y0 x1 y1
        set tech_layer [[ord::get_db_tech] findLayer $layer]
        set grid [$block findTrackGrid $tech_layer]
        if {[$tech_layer getDirection] eq "VERTICAL"} {
            set centre [expr {($x0 + $x1) / 2}]
            set tracks [$grid getGridX]
        } else {
            set centre [expr {($y0 + $y1) / 2}]
            set tracks [$grid getGridY]
        }
        if {[lsearch -exact -integer $tracks $centre] < 0} {
            set on_track 0
            puts "pin $name: $layer centre at [um $centre] um is off the $layer tracks"
        }
    }
    incr aligned $on_track
}
report tracks [expr {$aligned == [llength $signals]}] "$aligned of [llength $signals] signal pins on the track grid"

# Power grid
# The core grid's straps stop at the macro's obstructions and pins, so the macro
# grid takes no halo: a larger one keeps the straps off the ring altogether.
check {add_global_connection -net vccd1 -inst_pattern {^driver$} -pin_pattern {^vdd$} -power}
check {add_global_connection -net vssd1 -inst_pattern {^driver$} -pin_pattern {^vss$} -ground}
check {global_connect}
check {set_voltage_domain -power vccd1 -ground vssd1}
check {define_pdn_grid -name core -pins met5 -starts_with POWER}
check {add_pdn_stripe -grid core -layer met1 -followpins -width 0.48}
check {add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 40 -offset 20}
check {add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 40 -offset 20}
check {add_pdn_connect -grid core -layers {met1 met4}}
check {add_pdn_connect -grid core -layers {met4 met5}}
check {define_pdn_grid -macro -instances driver -name macro -halo {0 0 0 0} -starts_with POWER}
check {add_pdn_connect -grid macro -layers {met4 met5}}
check {pdngen}

# Chip vias on the supply pins
# A via counts when it sits on a pin shape on one of its layers only. Where both
# layers are the macro's own ring (its corners) it joins the ring to itself.
dict for {pin net_name} {vdd vccd1 vss vssd1} {
    set net [$block findNet $net_name]
    set shapes [pin_shapes $instance $pin]
    set landed {}
    set vias 0
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} {
                continue
            }
            set via [$sbox getTechVia]
            if {$via eq "NULL"} {
                set via [$sbox getBlockVia]
            }
            set box [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
            set on {}
            foreach layer [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName]] {
                set index 0
                foreach shape $shapes {
                    if {[lindex $shape 0] eq $layer && [inside $box [lrange $shape 1 4]]} {
                        lappend on $index
                    }
                    incr index
                }
            }
            if {[llength $on] == 1} {
                incr vias
                if {[lsearch -exact $landed $on] < 0} {
                    lappend landed $on
                }
            }
        }
    }
    set supplied($pin) [expr {$vias > 0}]
    report power_$net_name $supplied($pin) \
        "$vias vias land on pin $pin, on [llength $landed] of its [llength $shapes] shapes"
}

# PSM stops with PSM-0069 when a shape or pin of the net is cut off from the die pins;
# its error file then lists them.
dict for {pin net_name} {vdd vccd1 vss vssd1} {
    set errors $out/power_$net_name.rpt
    if {[catch {check_power_grid -net $net_name -error_file $errors} connected]} {
        if {![string match *PSM-0069* $connected] || ![file readable $errors]} {
            fail $connected
        }
        set supplied($pin) 0
        report grid_$net_name 0 "check_power_grid finds [count_markers $errors] shapes or pins unconnected"
    } else {
        set supplied($pin) [expr {$supplied($pin) && $connected == 1}]
        report grid_$net_name [expr {$connected == 1}] "check_power_grid finds every shape connected"
    }
}

# Routing of the signal nets to die pins
check {place_pins -hor_layers met3 -ver_layers met2}
check {set_routing_layers -signal met1-met5}
check {global_route}
check {detailed_route -output_drc $out/drc.rpt -verbose 0}
check {set violations [detailed_route_num_drvs]}
if {![string is integer -strict $violations] || ![file readable $out/drc.rpt]
        || [count_markers $out/drc.rpt] != $violations} {
    fail "the detailed router's count and its report $out/drc.rpt disagree"
}
report drc [expr {$violations == 0}] "$violations DRC violations after detailed routing"

check {set antenna [check_antennas -report_file $out/antenna.rpt]}
if {![string is integer -strict $antenna]} {
    fail "no count from the antenna check"
}
report antenna [expr {$antenna == 0}] "$antenna antenna violations"

# Every macro pin on a routed net
# A signal net's wire must touch the macro's pin and the die pin on their own
# layers. A supply pin needs the chip's vias and a clean check_power_grid.
set open {}
foreach name $signals {
    set iterm [$instance findITerm $name]
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getWire] eq "NULL"} {
        lappend open $name
        continue
    }
    set targets [list [pin_shapes $instance $name]]
    foreach bterm [$net getBTerms] {
        set die_pin {}
        foreach bpin [$bterm getBPins] {
            foreach box [$bpin getBoxes] {
                lappend die_pin [list [[$box getTechLayer] getName] \
                    [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
        lappend targets $die_pin
    }
    if {[llength $targets] != 2} {
        lappend open $name
        continue
    }
    set reached 0
    foreach target $targets {
        set touched 0
        foreach shape [wire_shapes [$net getWire]] {
            foreach pin $target {
                if {[lindex $pin 0] eq [lindex $shape 0] && [overlaps [lrange $shape 1 4] [lrange $pin 1 4]]} {
                    set touched 1
                }
            }
        }
        incr reached $touched
    }
    if {$reached != 2} {
        lappend open $name
    }
}
dict for {pin net_name} {vdd vccd1 vss vssd1} {
    set net [[$instance findITerm $pin] getNet]
    if {$net eq "NULL" || [$net getName] ne $net_name || !$supplied($pin)} {
        lappend open $pin
    }
}
report open [expr {[llength $open] == 0}] [string trim "[llength $open] of 10 macro pins unconnected [join $open]"]

check {write_def $out/kasadcdriver_wrapper.def}

if {$failures > 0} {
    puts "error: $failures checks failed"
    exit 1
}
puts "integration passed"
exit 0
