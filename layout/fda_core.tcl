# fda_core: drawn amplifier core, written to fda_core.gds in the current folder
set here [file dirname [info script]]
foreach part {common_draft fb_network fc_stage1 cs_stage2 cm_detector cm_erramp top_draft} {
    source [file join $here $part.tcl]
}

foreach block {fb_network fc_stage1 cs_stage2 cm_detector cm_erramp} {
    load $block
    draw_$block
}
load fda_core
draw_fda_core
select top cell
gds write fda_core.gds
quit -noprompt
