* kasadcdriver one-off: both outputs started at 0 V with bias and supply up

.include ../../cells/kasadcdriver.spice
.include ../fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xibias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs at rest
rsp vocm inp 50
rsn vocm inn 50

xdut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* The operating point is solved with both outputs held at 0 V, then released.
.ic v(outp)=0 v(outn)=0

.tran 5n 20u
.meas tran vcm_start find par('(v(outp)+v(outn))/2') at=0
.meas tran vcm_err_mv find par('1000*abs((v(outp)+v(outn))/2-0.9)') at=20u
.end
