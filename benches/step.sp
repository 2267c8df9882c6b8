* kasadcdriver step: 1 V differential output steps, 0 to +1, 0, -1 and 0 V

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

* inputs: 0, +1, 0, -1 and 0 V differential output (vid times 4/gain at the pins), 5 ns edges
* at 5, 6, 7 and 8 us
vid vid 0 pwl(0 0 5u 0 5.005u 0.25 6u 0.25 6.005u 0 7u 0 7.005u -0.25 8u -0.25 8.005u 0)
einp sinp vocm vid 0 {2/gain}
einn sinn vocm vid 0 {-2/gain}
rsp sinp inp 50
rsn sinn inn 50

* pd released at 1 us
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(inp) v(inn)
.tran 0.2n 9u 0 0.2n

* waveforms for measure.settling, on an even 0.2 ns grid
.control
run
linearize v(outp) v(outn) v(inp) v(inn)
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
set numdgt=12
wrdata step.txt vod vid
.endc
.end
