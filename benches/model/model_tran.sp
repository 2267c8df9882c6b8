* kasadcdriver model: 10 kHz sine at 2.0 Vpp differential output

.include @PARAMETERS@

* supplies and bias
vdd vdd 0 @VDD@
vocm vocm 0 0.9
ibias vdd ibias 10u
vpd pd 0 0

* inputs, 50 Ohm per side
vid vid 0 sin(0 @AMPLITUDE@ @FREQUENCY@)
einp sinp vocm vid 0 0.5
einn sinn vocm vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

ndut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver_fitted
cloadp outp 0 2p
cloadn outn 0 2p

* The bench runs this deck at two time steps and takes the THD only where both agree.
.options reltol=1e-6 method=gear

.control
pre_osdi @OSDI@
set num_threads=1
save outp outn
tran @STEP@ @STOP@ 0 @STEP@
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
wrdata @OUTPUT@ vod
.endc
.end
