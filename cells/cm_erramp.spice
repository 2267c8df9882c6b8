* cm_erramp: five-transistor common-mode error amplifier with lag network

.subckt cm_erramp vs vref out vbn pdb vdd vss

* input pair
* sense on the device whose drain is out: a rising output common mode pulls cmc down
* 10 um^2 each for 8 mV offset at 3 sigma
XME1 out vs tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XME2 dm vref tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 20 uA, two bias units: the doubled current keeps the loop's crossover with the lag resistor
* halved, and slews the doubled lag capacitance through the wake-up nearly as fast as before
XMET tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror
* Same current density and degeneration drop as the controlled share, so out rests at the share's
* bias: 10 uA each in 10 um over 10 kOhm, 1 uA/um and 0.1 V. Each resistor is two half-length
* units in series, so both its ends lie at the top of the array.
XMM1 out dm sm1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMM2 dm dm sm2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRM1A vdd rm1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRM1B rm1 sm1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRM2A vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRM2B rn1 sm2 vss sky130_fd_pr__res_high_po_1p41 l=21.15

* lag network
* Above its zero the amplifier's gain flattens to gm Rlag, so cmc adds no second integrator.
* 10 kOhm, two half-length units, and twice the former 4.7 pF: zero near 1.7 MHz, well under
* the common-mode crossover.
* The low resistor moves the pole that cmc's own capacitance makes with it to twice the frequency.
* Four 24 um MIM squares (Magic's generator draws at most 30 um a side) give 4.7 pF; PMOS
* capacitors under them, inverted at every corner (cmc sits 0.8 V or more below vdd), give about
* as much again in the same area by a hand estimate, less where cmc sits nearest vdd (ff, 85 C).
XRLAG1 out lag1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRLAG2 lag1 lag vss sky130_fd_pr__res_high_po_1p41 l=21.15
XCLAG1 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG2 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG3 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLAG4 lag vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCLM1 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM2 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM3 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM4 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM5 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM6 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM7 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLM8 vdd lag vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down
XMPU out pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cm_erramp
