* fda_core: kasadcdriver amplifier core, the cell that is drawn

.include fb_network.spice
.include fc_stage1.spice
.include cs_stage2.spice
.include cm_detector.spice
.include cm_erramp.spice

.subckt fda_core inp inn aop aon outp outn vocm vbn vcn vbp vcp pd pdb vdd vss
Xfb inp inn sp sn outp outn vss fb_network
Xs1 sp sn o1p o1n cmc vbn vcn vbp vcp pd pdb vdd vss fc_stage1
Xs2 o1p o1n aop aon vbp pd pdb vdd vss cs_stage2
Xdet outp outn sense vss cm_detector
Xcm sense vocm cmc vbn pdb vdd vss cm_erramp

.ends fda_core
