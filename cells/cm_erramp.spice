* cm_erramp: five-transistor common-mode error amplifier with lag network

.subckt cm_erramp vs vref out vbn pdb vdd vss

* input pair
* sense on the device whose drain is out: a rising output common mode pulls cmc down
* 10 um^2 each for 8 mV offset at 3 sigma
XME1 out vs tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XME2 dm vref tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMET tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror
* same current density and degeneration drop as the controlled share, so out rests at the share's bias
XMM1 out dm sm1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2 dm dm sm2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRM1A vdd rm1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRM1B rm1 sm1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRM2A vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRM2B rn1 sm2 vss sky130_fd_pr__res_high_po_1p41 l=42.3

* lag network
* Above its zero the amplifier's gain flattens to gm Rlag, so cmc adds no second integrator.
* 20 kOhm, two units, and 4.7 pF: zero near 1.7 MHz, well under the common-mode crossover.
* The capacitor is four 24 um squares in parallel: Magic's generator draws at most 30 um a side.
XRLAG1 out lag1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRLAG2 lag1 lag vss sky130_fd_pr__res_high_po_1p41 l=42.3
XCLAG1 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG2 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG3 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG4 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* power-down
XMPU out pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cm_erramp
