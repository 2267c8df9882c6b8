* kasadcdriver cm_loop: common-mode loop gain from vocm, and the detector shelf in place

.include ../cells/kasadcdriver.spice
.include fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 dc 0.9 ac 1
xbias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs at rest
* They sit on their own 0.9 V source, because an input common mode that moved with vocm
* would reach the outputs through Rin and Rf and spoil H.
vicm icm 0 0.9
rsp icm inp 50
rsn icm inn 50

xdut inp inn outp outn vocm ibias pd vdd 0 kasadcdriver
cloadp outp 0 2p
cloadn outn 0 2p

* output common-mode injection
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
save outp outn
op
let out_cm = (v(outp)+v(outn))/2
if abs(out_cm - 0.9) < 0.1

  * vocm run, then current run
  save outp outn vocm xdut.xcore.sense
  ac dec 100 1k 10g
  alter @vocm[acmag]=0
  alter @iinjp[acmag]=1
  alter @iinjn[acmag]=1
  ac dec 100 1k 10g

  * loop gain from the closed-loop transfer
  * H reads slightly above 1 at DC when the error amplifier weights vocm and sense unequally,
  * so L starts near 180 deg. The margin is therefore taken modulo 360.
  setplot ac1
  let h = v(xdut.xcore.sense)/v(vocm)
  let loop = h/(1-h)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata cm_loop.txt loop_db loop_deg

  * Measure only a crossing that exists, because a failed meas is an error.
  let crossing_hz = 0
  if loop_db[0] > 0
    if vecmin(loop_db) < 0
      meas ac crossing_hz when loop_db=0 fall=1
    end
  end
  if crossing_hz > 0
    meas ac crossing_deg find loop_deg at=crossing_hz
    let pm_deg = 180 + crossing_deg
    let pm_deg = pm_deg - 360*ceil((pm_deg - 180)/360)
    let ugf_mhz = crossing_hz/1e6
    print pm_deg ugf_mhz
  end
  let ratio_vocm = v(xdut.xcore.sense)/((v(outp)+v(outn))/2)

  * detector shelf from the current run
  setplot ac2
  let ratio = v(xdut.xcore.sense)/((v(outp)+v(outn))/2)
  let ratio_db = db(ratio)
  meas ac shelf_db min ratio_db from=1k to=100meg

  * The two runs must agree below the crossover. Above it the vocm run reads the
  * error amplifier's feedthrough, which is why the shelf comes from the current run.
  let gap_end = ac1.crossing_hz
  if gap_end > 0
    let run_gap = abs(db(ratio/ac1.ratio_vocm))
    meas ac run_gap_db max run_gap from=1k to=gap_end
  end
else
  echo "operating point off: output common mode $&out_cm V"
end
.endc

.end
