* kasadcdriver one-off: output common-mode shift for 1 uA forced into o1p and o1n

* leaves of the core, wired below
.include ../../cells/fda_core.spice
.include ../fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vocm vocm 0 0.9
xibias ibias vdd vsup 0 bench_ibias
vpd pd 0 0

* inputs at rest
rsp vocm inp 50
rsn vocm inn 50

* fda_core wired from its leaves, so that o1p and o1n can be reached
xfb inp inn sp sn outp outn 0 fb_network
xs1 sp sn o1p o1n cmc vbn vcn vbp vcp pdo pdbo vdd 0 fc_stage1
xs2 o1p o1n outp outn vbp pdo pdbo vdd 0 cs_stage2
xdet outp outn sense 0 cm_detector
xcm sense vocm cmc vbn pdbo vdd 0 cm_erramp
xbias ibias pd vbn vcn vbp vcp pdo pdbo vdd 0 bias_pd
cloadp outp 0 2p
cloadn outn 0 2p

* imbalance between the top sources and the sinks
iimbp 0 o1p 0
iimbn 0 o1n 0

.control
op
let vcm_before = (v(outp)+v(outn))/2
alter iimbp dc=1u
alter iimbn dc=1u
op
let vcm_after = (v(outp)+v(outn))/2
let shift_mv = 1000*abs(vcm_after - op1.vcm_before)
print op1.vcm_before vcm_after shift_mv
.endc
.end
