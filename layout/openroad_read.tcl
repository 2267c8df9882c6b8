# The macro as a digital flow sees it: technology LEF, the macro's LEF, the wrapper's
# netlist from Yosys (with the macro's Verilog view as a blackbox), and the macro placed
# in a floorplan.

proc check {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "error: $message"
        exit 1
    }
}

check {read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef}
check {read_lef build/lef/kasadcdriver.lef}
check {read_verilog build/integration/kasadcdriver_wrapper.v}
check {link_design kasadcdriver_wrapper}

# A die with 20 um round the macro, and the macro fixed at its lower-left corner
set block [ord::get_db_block]
set instance [$block findInst driver]
if {$instance eq "NULL"} {
    puts "error: the wrapper has no macro instance"
    exit 1
}
set master [$instance getMaster]
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
check {initialize_floorplan -site unithd \
    -die_area [list 0 0 [expr {$width + 40}] [expr {$height + 40}]] \
    -core_area [list 10 10 [expr {$width + 30}] [expr {$height + 30}]]}
check {make_tracks}
check {place_macro -macro_name driver -location {20 20} -orientation R0}

# every port of the Verilog view a pin of the LEF, on a net of the wrapper
foreach name {inp inn outp outn vocm ibias pd vdd vss} {
    set term [$instance findITerm $name]
    if {$term eq "NULL"} {
        puts "error: the LEF has no pin $name"
        exit 1
    }
    if {[$term getNet] eq "NULL"} {
        puts "error: macro pin $name is not connected"
        exit 1
    }
    puts "pin $name: net [[$term getNet] getName]"
}
if {[llength [$master getMTerms]] != 9} {
    puts "error: the LEF has [llength [$master getMTerms]] pins, the Verilog view 9"
    exit 1
}
puts "macro [$master getName]: $width x $height um, placed at [$instance getLocation], [$instance getPlacementStatus]"
exit 0
