* the same core inside a macro, under a cover
.subckt macro a y vdd vss
X0 y xcore_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xcore_n1 vss 2.0e-15
Cw1 vss xcore_n1 5.0e-15
Cw2 xcore_n2 vss 1.05f
Cw3 y vss 9.0e-15
Cw4 xcore_n2 vdd 0.25e-15
.ends macro
