* fb_network: tapped feedback strings and gain switches, gain 4 or gain 1

.subckt fb_network inp inn sp sn outp outn gain1 vdd vss

* Each side is one string of ten 5 kOhm units from its input to the opposite output, so the
* ratios hold across process and the heads cancel. The amplifier input takes the tap two
* units from the input (10 k and 40 k, gain 4) or five units from it (25 k and 25 k, gain 1).

* string, inp to outn
XRP1 inp rp1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP2 rp1 tp4 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP3 tp4 rp3 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP5 rp4 tp1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP6 tp1 rp6 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP7 rp6 rp7 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP8 rp7 rp8 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP9 rp8 rp9 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRP10 rp9 outn vss sky130_fd_pr__res_high_po_1p41 l=21.15

* string, inn to outp
XRN1 inn rn1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN2 rn1 tn4 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN3 tn4 rn3 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN5 rn4 tn1 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN6 tn1 rn6 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN7 rn6 rn7 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN8 rn7 rn8 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN9 rn8 rn9 vss sky130_fd_pr__res_high_po_1p41 l=21.15
XRN10 rn9 outp vss sky130_fd_pr__res_high_po_1p41 l=21.15

* gain switches
* The switches carry only the input gates' charge, so their resistance adds no gain error, just
* a pole with the gate capacitance. lvt on both halves: at ss, -40 C and 1.71 V each has only
* 0.81 V of drive at 0.9 V with body effect, and 8 um keeps the switch near 1.4 kOhm there.
XS4NP tp4 g1b sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4PP tp4 g1 sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1NP tp1 g1 sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1PP tp1 g1b sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4NN tn4 g1b sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4PN tn4 g1 sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1NN tn1 g1 sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1PN tn1 g1b sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drivers
* The PMOS are l = 0.25: an off pfet_01v8 of l = 0.15 leaks 80 nA at ff, 85 C with 1.89 V
* across, against the power-down budget of 200 nA, and 4 pA at l = 0.25.
XIN1 g1b gain1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 g1b gain1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 g1 g1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 g1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fb_network
