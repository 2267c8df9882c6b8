* fc_stage1: NMOS-input folded cascode, first stage of kasadcdriver

.subckt fc_stage1 vip vin o1p o1n cmc vbn vcn vbp vcp pd pdb vdd vss

* input pair and tail
* lvt: tail keeps 0.1 V or more at 0.9 V input common mode, ss -40 C
XM1 fp vip tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM2 fn vin tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 60 uA, six bias units; wide so it holds its current with the summing nodes at 0.72 V
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* top sources, fixed share
* 30 uA each, below the 40 uA that the sinks draw even with a third of the tail lost
XMF1 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMF2 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* top sources, controlled share
* 20 uA each at cmc = diode level of the error amplifier; 5 kOhm degeneration (two units in
* parallel) cuts the share's transconductance to about 1/3.5 for the common-mode loop's crossover.
* Short L for its lower threshold, which leaves cmc room above the error amplifier's pair at ss -40 C.
XMC1 fp cmc sp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC2 fn cmc sp2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRS1A vdd sp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS1B vdd sp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS2A vdd sp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRS2B vdd sp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3

* PMOS cascodes
* short L keeps the fold nodes clear of the top sources with vcp near 0.2 V at ss -40 C
XMP1 o1p vcp fp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP2 o1n vcp fn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascoded sinks, 20 uA each
* long and wide bottom devices: their flicker noise led the output noise at L = 1
XMN1 o1p vcn np vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 o1n vcn nn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 np vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=2 ad=4.09 as=4.09 pd=28.78 ps=28.78
XMS2 nn vbn vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=2 ad=4.09 as=4.09 pd=28.78 ps=28.78

* power-down
* Pulling the tail low drains the fold nodes through the pair, so no node floats. pdb is not used here.
XMPD tail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fc_stage1
