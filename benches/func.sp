* kasadcdriver func: power-down release, then a differential input staircase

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

* inputs: 0, +1, -1, 0 V differential output (vid times 4/gain at the pins), 50 Ohm per side,
* 5 ns edges
vid vid 0 pwl(0 0 4u 0 4.005u 0.25 6u 0.25 6.005u -0.25 8u -0.25 8.005u 0)
einp sinp vocm vid 0 {2/gain}
einn sinn vocm vid 0 {-2/gain}
rsp sinp inp 50
rsn sinn inn 50

* pd released at 1 us
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* Gear integration, as in supply.sp: trapezoidal ringing on pd's source current after its edge
* stopped the run at its last time point at ff_hot (timestep too small, see doc/failures.md).
.option method=gear
.tran 2n 10u

* settled error at the end of each level
.meas tran d1 find par('v(outp)-v(outn)-gain*(v(inp)-v(inn))') at=3.9u
.meas tran d2 find par('v(outp)-v(outn)-gain*(v(inp)-v(inn))') at=5.9u
.meas tran d3 find par('v(outp)-v(outn)-gain*(v(inp)-v(inn))') at=7.9u
.meas tran d4 find par('v(outp)-v(outn)-gain*(v(inp)-v(inn))') at=9.9u
.meas tran err_pct param='100*max(max(abs(d1), abs(d2)), max(abs(d3), abs(d4)))/2'
.end
