* a core of two internal nodes, extracted
.subckt core a y vdd vss
X0 y n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 n1 vss 2.0e-15
Cw1 n2 vss 1.0f
Cw2 y vss 3.0e-15
Cw3 n2 n1 0.5e-15
.ends core
