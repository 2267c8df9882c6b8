* fda_core: kasadcdriver amplifier core, the cell that is drawn

.include fb_network.spice
.include fc_stage1.spice
.include cs_stage2.spice
.include cm_detector.spice
.include cm_erramp.spice

.subckt fda_core inp inn aop aon outp outn vocm gain1 vbn vcn vbp vcp pd pdb vdd vss
Xfb inp inn sp sn outp outn gain1 vdd vss fb_network
Xs1 sp sn o1p o1n cmc vbn vcn vbp vcp pd pdb vdd vss fc_stage1
Xs2 o1p o1n aop aon vbp pd pdb vdd vss cs_stage2
Xdet outp outn sense vss cm_detector
Xcm sense vocm cmc vbn pdb vdd vss cm_erramp

* vbp bypass
* aop and aon couple 7.6 fF each into vbp through the wiring; against vbp's own impedance that
* moves every PMOS current with the output common mode and costs the common-mode loop phase.
* 900 um^2 of inverted PMOS to vdd holds vbp, in four rows drawn as mirror images about the
* core's centre line. vbp alone is bypassed, since each bias line's capacitor adds its own step
* to the wake-up.
XCBP1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCBP2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCBP3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCBP4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=16 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

.ends fda_core
