* kasadcdriver supply: current of the vdd source in power-down and after release

.include ../cells/kasadcdriver.spice
.include fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xbias ibias vdd vsup 0 bench_ibias

* inputs at vocm, 50 Ohm per side
einp sinp vocm 0 0 0
einn sinn vocm 0 0 0
rsp sinp inp 50
rsn sinn inn 50

* pd asserted from 5 us to 25 us
vpd pd 0 pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)

xdut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* Gear integration, because trapezoidal ringing after the pd edge leaves
* +-5 uA from one time step to the next on i(vdd), which swamps a nA average.
.option method=gear
.save i(vdd)
.tran 10n 35u 0 20n

* averages over the end of the pd window and of the run
.meas tran ipd_na avg par('-1e9*i(vdd)') from=20u to=24.5u
.meas tran idd_ua avg par('-1e6*i(vdd)') from=30u to=35u
.end
