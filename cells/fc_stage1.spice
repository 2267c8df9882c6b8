* fc_stage1: NMOS-input folded cascode, first stage of kasadcdriver

.subckt fc_stage1 vip vin o1p o1n cmc vbn vcn vbp vcp pd pdb vdd vss

* input pair and tail
* lvt: tail keeps 0.1 V or more at 0.9 V input common mode, ss -40 C
XM1 fp vip tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM2 fn vin tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 60 uA, six bias units; wide so it holds its current with the summing nodes at 0.72 V
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* top sources, fixed share
* 32 uA each: above the pair's 30 uA, so the fold holds while cmc is still parked at vdd after
* power-down, and below the sinks' 35 uA, so the outputs cannot stay at vss with the pair off
XMF1 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMF2 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* top sources, controlled share
* 33 uA each at cmc = diode level of the error amplifier; 3.3 kOhm degeneration (three units in
* parallel) cuts the share's transconductance for the common-mode loop's crossover.
* Short L for its lower threshold, which leaves cmc room above the error amplifier's pair at ss -40 C.
XMC1 fp cmc sp1 vdd sky130_fd_pr__pfet_01v8 w=33 l=0.2 nf=4 ad=9.57 as=9.57 pd=68.32 ps=68.32
XMC2 fn cmc sp2 vdd sky130_fd_pr__pfet_01v8 w=33 l=0.2 nf=4 ad=9.57 as=9.57 pd=68.32 ps=68.32
XRS1A vdd sp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS1B vdd sp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS1C vdd sp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS2A vdd sp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS2B vdd sp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS2C vdd sp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3

* PMOS cascodes
* short L keeps the fold nodes clear of the top sources with vcp near 0.2 V at ss -40 C
XMP1 o1p vcp fp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP2 o1n vcp fn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascoded sinks, 35 uA each
* long and wide bottom devices: their flicker noise led the output noise at L = 1
XMN1 o1p vcn np vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=2 ad=5.08 as=5.08 pd=36.16 ps=36.16
XMN2 o1n vcn nn vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=2 ad=5.08 as=5.08 pd=36.16 ps=36.16
XMS1 np vbn vss vss sky130_fd_pr__nfet_01v8 w=24.7 l=2 nf=2 ad=7.16 as=7.16 pd=50.56 ps=50.56
XMS2 nn vbn vss vss sky130_fd_pr__nfet_01v8 w=24.7 l=2 nf=2 ad=7.16 as=7.16 pd=50.56 ps=50.56

* power-down
* Pulling the tail low drains the fold nodes through the pair, so no node floats. pdb is not used here.
XMPD tail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fc_stage1
