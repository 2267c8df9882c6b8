* kasadcdriver cm_loop: common-mode loop gain through Tian probes driven in phase, and the detector shelf in place

.include fixture.spice

* gain 4, or gain 1 with gain1 = 1
.param gain1=0

* The core's own configuration lists fda_core alone and takes the bias block from here.
.include ../cells/bias_pd.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
vgain1 gain1 0 {gain1*vdd}
xbias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs at rest
rsp vocm inp 50
rsn vocm inn 50

* core with the loop broken between aop/outp and aon/outn
xcore inp inn aop aon outp outn vocm gain1 vbn vcn vbp vcp pdo pdbo vdd 0 fda_core
xbias_pd ibias pd vbn vcn vbp vcp pdo pdbo vdd 0 bias_pd

* What the whole macro adds to the core's own nodes, the metal5 cover above all, read from
* the two extractions (see cover_caps.py). Its nodes are named as fda_core's extraction names them.
.include cover.spice

* loads
* They return through quiet sources, so the capacitance runs can force the outputs.
cloadp outp holdp 2p
cloadn outn holdn 2p
vholdp holdp 0 dc 0 ac 0
vholdn holdn 0 dc 0 ac 0

* Tian probes
* Both sides are driven in phase, so the differential loop stays closed and sees nothing.
vprobep aop outp dc 0 ac 1
vproben aon outn dc 0 ac 1
iprobep 0 aop dc 0 ac 0
iproben 0 aon dc 0 ac 0

* shelf and capacitance injection
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
isense 0 xcore.sense dc 0 ac 0

.control
save outp outn
op
let out_cm = (v(outp)+v(outn))/2
if abs(out_cm - 0.9) < 0.1

  * voltage run, then current run
  save aop aon vprobep#branch vproben#branch
  ac dec 100 1k 10g
  alter @vprobep[acmag]=0
  alter @vproben[acmag]=0
  alter @iprobep[acmag]=1
  alter @iproben[acmag]=1
  ac dec 100 1k 10g

  * common-mode half-circuit quantities
  let v1 = (ac1.v(aop)+ac1.v(aon))/2
  let i1 = (ac1.i(vprobep)+ac1.i(vproben))/2
  let v2 = (ac2.v(aop)+ac2.v(aon))/2
  let i2 = (ac2.i(vprobep)+ac2.i(vproben))/2

  * loop gain, positive at DC for negative feedback
  let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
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

  * detector shelf, probes quiet and equal currents into the outputs
  save outp outn xcore.sense
  alter @iprobep[acmag]=0
  alter @iproben[acmag]=0
  alter @iinjp[acmag]=1
  alter @iinjn[acmag]=1
  ac dec 100 1k 100meg
  let ratio_db = db(v(xcore.sense)/((v(outp)+v(outn))/2))
  meas ac shelf_db min ratio_db from=1k to=100meg
  let at_shelf = ratio_db le vecmin(ratio_db)
  let shelf_hz = mean(at_shelf*real(frequency))/mean(at_shelf)
  set shelf_freq = $&shelf_hz

  * capacitance at sense, at the shelf frequency
  * With 1 F loads the outputs follow the hold sources. A unit current into sense with the
  * outputs held gives the whole admittance at sense, and 1 V on the outputs gives their share
  * of it. The imaginary parts give 2C (the detector capacitors and any wiring from sense to
  * the outputs) and C_L (all the rest).
  alter @iinjp[acmag]=0
  alter @iinjn[acmag]=0
  alter cloadp = 1
  alter cloadn = 1
  alter @isense[acmag]=1
  ac lin 1 $shelf_freq $shelf_freq
  alter @isense[acmag]=0
  alter @vholdp[acmag]=1
  alter @vholdn[acmag]=1
  ac lin 1 $shelf_freq $shelf_freq

  let admittance = 1/ac4.v(xcore.sense)
  let omega = 2*pi*real(ac4.frequency)
  let c_outputs = imag(ac5.v(xcore.sense)*admittance)/omega
  let c_load = imag((1 - ac5.v(xcore.sense))*admittance)/omega
  let shelf_calc_db = db(c_outputs/(c_outputs + c_load))
  let c_detector_pf = 1e12*c_outputs/2
  let c_load_ff = 1e15*c_load
  print shelf_calc_db c_detector_pf c_load_ff
else
  echo "operating point off: output common mode $&out_cm V"
end
.endc

.end
