* kasadcdriver shelf: detector common-mode transfer shelf on the whole macro, loops closed

* The macro joins aop to outp and aon to outn, so neither loop can be broken here. The shelf
* needs no break: equal currents into the two outputs move their common mode, and sense
* follows through the detector's capacitive divider, loaded by everything else on sense,
* the metal5 cover's share included. The sense node is read inside the macro under the
* name that the extracted netlist gives it.

.include ../cells/kasadcdriver.spice
.include fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xbias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs at rest
rsp vocm inp 50
rsn vocm inn 50

xdut inp inn outp outn vocm ibias pd 0 vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* equal currents into the outputs
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1

.control
save outp outn xdut.xcore_sense
op
let out_cm = (v(outp)+v(outn))/2
if abs(out_cm - 0.9) < 0.1
  ac dec 100 1k 100meg
  let ratio_db = db(v(xdut.xcore_sense)/((v(outp)+v(outn))/2))
  meas ac shelf_db min ratio_db from=1k to=100meg
else
  echo "operating point off: output common mode $&out_cm V"
end
.endc

.end
