* a capacitance value that cannot be read
.subckt macro a y vdd vss
Cw0 xcore_n1 vss two_femtofarads
.ends macro
