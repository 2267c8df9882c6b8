* kasadcdriver det: common-mode detector sensing error and differential load, in the core

.include fixture.spice

* supplies and bias, core powered down
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
vpd pd 0 {vdd}
xibias ibias vdd vsup 0 bench_ibias
xbias ibias pd vbn vcn vbp vcp pdo pdbo vdd 0 bias_pd

* outputs forced: 0.9 V common mode, 50 Ohm per side
vcm cm 0 0.9
vod vod 0 0
eoutp soutp cm vod 0 0.5
eoutn soutn cm vod 0 -0.5
rsp soutp xp 50
rsn soutn xn 50
visp xp outp 0
visn xn outn 0

* Each input copies the output that feeds its side's Rf, so no current flows in the
* feedback network and the sources see the detector alone.
einp inp 0 outn 0 1
einn inn 0 outp 0 1

* core, the error amplifier's input on sense as in place
xdut inp inn aop aon outp outn vocm 0 vbn vcn vbp vcp pdo pdbo vdd 0 fda_core

.save v(outp) v(outn) v(xdut.sense) i(visp) i(visn)
.dc vod -1 1 2

* sensing error at vod = -1 V and +1 V
.meas dc en find par('abs(v(xdut.sense)-(v(outp)+v(outn))/2)') at=-1
.meas dc ep find par('abs(v(xdut.sense)-(v(outp)+v(outn))/2)') at=1
.meas dc err_mv param='1000*max(en, ep)'

* load from the slope of the differential current between the two points
.meas dc vdn find par('v(outp)-v(outn)') at=-1
.meas dc vdp find par('v(outp)-v(outn)') at=1
.meas dc idn find par('(i(visp)-i(visn))/2') at=-1
.meas dc idp find par('(i(visp)-i(visn))/2') at=1
.meas dc load_kohm param='1e-3*(vdp-vdn)/(idp-idn)'
.end
