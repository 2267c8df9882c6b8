* kasadcdriver mode_change: gain1 toggled under a DC input, gain 4 to 1 and back

.include ../cells/kasadcdriver.spice
.include fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xbias ibias vdd vsup 0 bench_ibias

* inputs: 0.25 V differential, 50 Ohm per side
vid vid 0 0.25
einp sinp vocm vid 0 0.5
einn sinn vocm vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

* pd released at 1 us, gain1 high from 4 us to 7 us, 1 ns edges
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vgain1 gain1 0 pwl(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0)

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear
.save v(outp) v(outn) v(gain1)
.tran 0.2n 10u 0 0.2n

* waveforms for measure.settling, on an even 0.2 ns grid
.control
run
linearize v(outp) v(outn) v(gain1)
let vod = v(outp) - v(outn)
let mode = v(gain1)
set numdgt=12
wrdata mode_change.txt vod mode
.endc
.end
