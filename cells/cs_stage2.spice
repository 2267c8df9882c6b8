* cs_stage2: class-A common-source output stage with Miller compensation

.subckt cs_stage2 o1p o1n aop aon vbp pd pdb vdd vss

* drivers
* about 2 mS at 150 uA for a second pole well above the loop crossover
XMD1 aop o1p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMD2 aon o1n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* loads
* 150 uA, fifteen bias units; low Vdsat leaves the output room up to 1.40 V at 1.71 V
XML1 aop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
XML2 aon vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7

* Miller capacitors and nulling resistors
* Rz well above 1/gm of the driver puts the zero in the left half plane near the gain-1
* crossover, where its phase lead keeps gain 1's margin with the gain-4 capacitors.
XCC1 zp aop sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 zn aon sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRZ1 o1p zp vss sky130_fd_pr__res_high_po_1p41 l=12
XRZ2 o1n zn vss sky130_fd_pr__res_high_po_1p41 l=12

* power-down
XMPD1 o1p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 o1n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local pull-up holds the large load gates at vdd
XMPU vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cs_stage2
