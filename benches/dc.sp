* kasadcdriver dc: DC transfer over +-1.0 V differential output

.include ../cells/kasadcdriver.spice
.include fixture.spice

* gain 4, or gain 1 with gain1 = 1
.param gain1=0
.param gain={4 - 3*gain1}

.param rsrc=50

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
vgain1 gain1 0 {gain1*vdd}
xbias ibias vdd vsup 0 bench_ibias

* inputs
vid vid 0 0
einp sinp vocm vid 0 {2/gain}
einn sinn vocm vid 0 {-2/gain}
rsp sinp inp {rsrc}
rsn sinn inn {rsrc}
vpd pd 0 0

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* The sweep runs vid to +-0.28 V (times 4/gain at the pins) so that a mismatch sample with
* 40 mV of output offset still reaches +-1.0 V at both ends (+-0.26 V fell short in 5 of 400
* samples). The measurement judges only the points within +-1.0 V.
* Every point falls back on gmin stepping while the common-mode loop is closed through
* the error amplifier's transistors, so the sweep uses 10 mV steps to keep a run near
* 10 s, and the measurement refuses a sweep with a dropped point.
* Newton gives up after 10 iterations at each point, not the default 50, and goes straight to
* the gmin stepping that every point needs anyway: the same table to 1e-10 V in about a third
* less time.
.option itl2=10

.control
dc vid -0.28 0.28 10m
wrdata dc.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end
