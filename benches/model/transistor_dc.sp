* kasadcdriver model: transistor DC sweep for the gain over the swing and the output limit

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/kasadcdriver.spice
.include @ROOT@/benches/fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vref vref 0 0.9
vpd pd 0 0
xbias ibias vdd vsup 0 bench_ibias

* inputs, 50 Ohm per side
vid vid 0 0
einp sinp vref vid 0 0.5
einn sinn vref vid 0 -0.5
rsp sinp inp 50
rsn sinn inn 50

xdut inp inn outp outn vref ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* The summing-node voltage is a few tens of uV, so the tolerances are tight.
.options reltol=1e-6 vntol=1e-10 abstol=1e-14

* The sweep runs well past the output limit, where the loop has let go. The bench runs it in
* parts side by side, each from @FROM@ to @TO@, and joins their tables in order.
.control
set num_threads=1
save outp outn xdut.xcore.sp xdut.xcore.sn
dc vid @FROM@ @TO@ 5m
wrdata @OUTPUT@ v(outp)-v(outn) v(xdut.xcore.sp)-v(xdut.xcore.sn)
.endc
.end
