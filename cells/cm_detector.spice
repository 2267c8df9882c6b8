* cm_detector: resistive-capacitive output common-mode detector

.subckt cm_detector inp inn out vss

* R1 and R2
* 450 kOhm each, over 10 Rf; nine 0.35 um strips of 50 um, interdigitated in the layout
XR1A inp r1a vss sky130_fd_pr__res_high_po_0p35 l=50
XR1B r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=50
XR1C r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=50
XR1D r1c r1d vss sky130_fd_pr__res_high_po_0p35 l=50
XR1E r1d r1e vss sky130_fd_pr__res_high_po_0p35 l=50
XR1F r1e r1f vss sky130_fd_pr__res_high_po_0p35 l=50
XR1G r1f r1g vss sky130_fd_pr__res_high_po_0p35 l=50
XR1H r1g r1h vss sky130_fd_pr__res_high_po_0p35 l=50
XR1I r1h out vss sky130_fd_pr__res_high_po_0p35 l=50
XR2A inn r2a vss sky130_fd_pr__res_high_po_0p35 l=50
XR2B r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=50
XR2C r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=50
XR2D r2c r2d vss sky130_fd_pr__res_high_po_0p35 l=50
XR2E r2d r2e vss sky130_fd_pr__res_high_po_0p35 l=50
XR2F r2e r2f vss sky130_fd_pr__res_high_po_0p35 l=50
XR2G r2f r2g vss sky130_fd_pr__res_high_po_0p35 l=50
XR2H r2g r2h vss sky130_fd_pr__res_high_po_0p35 l=50
XR2I r2h out vss sky130_fd_pr__res_high_po_0p35 l=50

* C1 and C2
* 1.5 pF, over 15 times the load at out; c1 is the m3 bottom plate, so it goes on the outputs
XC1 out inp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC2 out inn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends cm_detector
