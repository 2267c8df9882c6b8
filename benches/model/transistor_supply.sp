* kasadcdriver model: transistor supply current in power-down and after release

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/kasadcdriver.spice

* supplies and bias
* The bias current comes from its own source here, because the model takes it at its ibias pin.
vdd vdd 0 {vdd}
vocm vocm 0 0.9
ibias vbias ibias 10u
vbias vbias 0 {vdd}

* inputs at vocm, 50 Ohm per side
rsp vocm inp 50
rsn vocm inn 50

* pd asserted from 5 us to 25 us
vpd pd 0 pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)

xdut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* Gear integration keeps i(vdd) free of trapezoidal ringing after the pd edges.
.option method=gear
.save i(vdd)
.tran 10n 35u 0 20n

.control
set num_threads=1
run
meas tran ipd avg vdd#branch from=20u to=24.5u
meas tran idd avg vdd#branch from=30u to=35u
echo "$&ipd $&idd" > transistor_supply.txt
.endc
.end
