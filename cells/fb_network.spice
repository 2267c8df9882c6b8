* fb_network: input and feedback resistors, gain 4

.subckt fb_network inp inn sp sn outp outn vss

* Every resistor is one 10 kOhm unit or a series string of them, so the ratio
* holds across process and the heads cancel.

* Rin
XRIP inp sp vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRIN inn sn vss sky130_fd_pr__res_high_po_1p41 l=42.3

* Rf, outn to sp
XRFP1 outn fp1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFP2 fp1 fp2 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFP3 fp2 fp3 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFP4 fp3 sp vss sky130_fd_pr__res_high_po_1p41 l=42.3

* Rf, outp to sn
XRFN1 outp fn1 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFN2 fn1 fn2 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFN3 fn2 fn3 vss sky130_fd_pr__res_high_po_1p41 l=42.3
XRFN4 fn3 sn vss sky130_fd_pr__res_high_po_1p41 l=42.3

.ends fb_network
