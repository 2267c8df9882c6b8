* kasadcdriver dm_loop: differential loop gain through Tian probes, common-mode loop closed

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
cloadp outp 0 2p
cloadn outn 0 2p

* Tian probes
* Both sides are driven in antiphase, so the common-mode loop stays closed and sees nothing.
vprobep aop outp dc 0 ac 1
vproben aon outn dc 0 ac 1 180
iprobep 0 aop dc 0 ac 0
iproben 0 aon dc 0 ac 0 180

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

  * half-circuit quantities
  let v1 = (ac1.v(aop)-ac1.v(aon))/2
  let i1 = (ac1.i(vprobep)-ac1.i(vproben))/2
  let v2 = (ac2.v(aop)-ac2.v(aon))/2
  let i2 = (ac2.i(vprobep)-ac2.i(vproben))/2

  * loop gain, positive at DC for negative feedback
  let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata dm_loop.txt loop_db loop_deg

  * loop gain at 1 kHz, the sweep's first point, where the loop corrects the output swing
  let loop_1k_db = loop_db[0]
  print loop_1k_db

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
else
  echo "operating point off: output common mode $&out_cm V"
end
.endc

.end
