* cm_detector: resistive-capacitive output common-mode detector

.subckt cm_detector inp inn out vss

* R1 and R2
* 450 kOhm each, over 10 Rf; three 0.35 um strips of 150 um, interdigitated in the layout
XR1A inp r1a vss sky130_fd_pr__res_high_po_0p35 l=150
XR1B r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=150
XR1C r1b out vss sky130_fd_pr__res_high_po_0p35 l=150
XR2A inn r2a vss sky130_fd_pr__res_high_po_0p35 l=150
XR2B r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=150
XR2C r2b out vss sky130_fd_pr__res_high_po_0p35 l=150

* C1 and C2
* 1.5 pF, over 15 times the load at out; c1 is the m3 bottom plate, so it goes on the outputs
XC1 out inp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC2 out inn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends cm_detector
