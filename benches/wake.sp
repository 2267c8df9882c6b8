* kasadcdriver wake: power-down release with a 0.25 V differential DC input

.include ../cells/kasadcdriver.spice
.include fixture.spice

* gain 4, or gain 1 with gain1 = 1
.param gain1=0
.param gain={4 - 3*gain1}

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
vgain1 gain1 0 {gain1*vdd}
xbias ibias vdd vsup 0 bench_ibias

* inputs: 1 V differential output (0.25 V at the pins at gain 4, 1 V at gain 1), 50 Ohm per side
vid vid 0 0.25
einp sinp vocm vid 0 {2/gain}
einn sinn vocm vid 0 {-2/gain}
rsp sinp inp 50
rsn sinn inn 50

* pd released at 1 us
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(pd)
.tran 0.2n 10u 0 0.2n

* waveforms for measure.settling, on an even 0.2 ns grid
.control
run
linearize v(outp) v(outn) v(pd)
let vod = v(outp) - v(outn)
let pd = v(pd)
set numdgt=12
wrdata wake.txt vod pd

* Time the output common mode stays above 1.2 V after release: cmc is parked at vdd in
* power-down and the error amplifier's tail slews the lag capacitor down from there.
let vcm = (v(outp) + v(outn))/2
let cm_high_us = 0
if vecmax(vcm) > 1.2
  meas tran cm_fall when vcm=1.2 fall=last
  let cm_high_us = (cm_fall - 1.001e-6)*1e6
end
print cm_high_us
.endc
.end
