* kasadcdriver startup: supply ramp from 0 V with pd low, then a clamp of both outputs to vss

.include ../cells/kasadcdriver.spice
.include fixture.spice

* gain 4, or gain 1 with gain1 = 1
.param gain1=0

* supplies, bias reference and vocm ramped from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vsup vsup 0 pwl(0 0 10u {vdd})
vocm vocm 0 pwl(0 0 10u 0.9)
vgain1 gain1 0 pwl(0 0 10u {gain1*vdd})
xbias ibias vdd vsup 0 bench_ibias

* inputs follow vocm, 0 V differential, 50 Ohm per side
einp sinp vocm 0 0 0
einn sinn vocm 0 0 0
rsp sinp inp 50
rsn sinn inn 50

vpd pd 0 0

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* output clamp
* Both outputs are held at vss from 32 us to 36 us. The plain ramp never reaches
* the low-rail state (summing nodes at 0.72 V, outputs at vss), so it is forced here.
vclamp clamp 0 pwl(0 0 32u 0 32.001u {vdd} 36u {vdd} 36.001u 0)
xclampp outp clamp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclampn outn clamp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(outp) v(outn)
.tran 10n 57u

* common-mode error 20 us after the ramp and 20 us after the clamp
.meas tran vcm_err_ramp_mv find par('1000*abs((v(outp)+v(outn))/2-0.9)') at=30u
.meas tran vcm_err_clamp_mv find par('1000*abs((v(outp)+v(outn))/2-0.9)') at=56u

* The worst case uses both pull-down crossings, so a clamp that never takes
* an output under 0.1 V leaves no figure.
.meas tran pull_outp when v(outp)=0.1 fall=1 from=32u to=36u
.meas tran pull_outn when v(outn)=0.1 fall=1 from=32u to=36u
.meas tran vcm_err_mv param='max(vcm_err_ramp_mv, vcm_err_clamp_mv) + 0*pull_outp*pull_outn'
.end
