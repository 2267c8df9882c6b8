* kasadcdriver noise: integrated differential output noise, 1 kHz to 1 MHz

.include ../cells/kasadcdriver.spice
.include fixture.spice

* gain 4, or gain 1 with gain1 = 1
.param gain1=0

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
vgain1 gain1 0 {gain1*vdd}
xbias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs: differential source at 0.9 V common mode, 50 Ohm per side
vid vid 0 dc 0 ac 1
einp sinp vocm vid 0 0.5
einn sinn vocm vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

xdut inp inn outp outn vocm ibias pd gain1 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* Keep .option klu out of this deck, because it breaks .noise.
.noise v(outp, outn) vid dec 20 1k 1meg

.control
run

* output noise density
setplot noise1
wrdata noise.txt onoise_spectrum

setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
