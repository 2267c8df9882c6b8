* kasadcdriver model: closed-loop response of the Verilog-A model

.include @PARAMETERS@

* supplies and bias
vdd vdd 0 @VDD@
vocm vocm 0 0.9
ibias vdd ibias 10u
vpd pd 0 0

* inputs, 50 Ohm per side
vid vid 0 dc 0 ac 1
einp sinp vocm vid 0 0.5
einn sinn vocm vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

ndut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver_fitted
cloadp outp 0 2p
cloadn outn 0 2p

.control
pre_osdi @OSDI@
set num_threads=1
ac dec 20 10 1g
let closed = v(outp)-v(outn)
wrdata model_ac.txt mag(closed)
.endc
.end
