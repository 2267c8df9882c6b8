* kasadcdriver model: transistor 10 kHz sine at 2.0 Vpp differential output, beside the model's

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/kasadcdriver.spice
.include @ROOT@/benches/fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xbias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs, 50 Ohm per side
vid vid 0 sin(0 @AMPLITUDE@ @FREQUENCY@)
einp sinp vocm vid 0 0.5
einn sinn vocm vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

xdut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

.options reltol=1e-6 method=gear

.control
set num_threads=1
save outp outn
tran @STEP@ @STOP@ 0 @STEP@
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
wrdata transistor_tran.txt vod
.endc
.end
