* kasadcdriver model: transistor AC runs for the model's parameters

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/kasadcdriver.spice
.include @ROOT@/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vref vref 0 0.9
vpdoff pdoff 0 0
vpdon pdon 0 {vdd}

* loop gain: the core with its loop broken at the outputs
xbl ibl vdd vsup 0 bench_ibias
vocml vocml 0 0.9
rlp vocml lip 50
rln vocml lin 50
xl lip lin aop aon lop lon vocml 0 vbn vcn vbp vcp pdo pdbo vdd 0 fda_core
xlb ibl pdoff vbn vcn vbp vcp pdo pdbo vdd 0 bias_pd
clp lop 0 2p
cln lon 0 2p
vprobep aop lop dc 0 ac 1
vproben aon lon dc 0 ac 1 180
iprobep 0 aop dc 0 ac 0
iproben 0 aon dc 0 ac 0 180

* closed loop: differential input
xbc ibc vdd vsup 0 bench_ibias
vid vid 0 dc 0 ac 1
ecp scp vref vid 0 0.5
ecn scn vref vid 0 -0.5
rcp scp cip 50
rcn scn cin 50
xc cip cin cop con vref ibc pdoff 0 vdd 0 kasadcdriver
ccp cop 0 2p
ccn con 0 2p

* closed loop: vocm
xbm ibm vdd vsup 0 bench_ibias
vocmm vocmm 0 dc 0.9 ac 1
rmp vref mip 50
rmn vref min 50
xm mip min mop mon vocmm ibm pdoff 0 vdd 0 kasadcdriver
cmp mop 0 2p
cmn mon 0 2p

* power-down: differential current into the outputs
xbz ibz vdd vsup 0 bench_ibias
rzp vref zip 50
rzn vref zin 50
xz zip zin zop zon vref ibz pdon 0 vdd 0 kasadcdriver
czp zop 0 2p
czn zon 0 2p
izp 0 zop dc 0 ac 1
izn 0 zon dc 0 ac 1 180

* bias pin: an ideal 10 uA with a small-signal current on top
iibb vdd ibb dc 10u ac 1
rbp vref bip 50
rbn vref bin 50
xb bip bin bop bon vref ibb pdoff 0 vdd 0 kasadcdriver
cbp bop 0 2p
cbn bon 0 2p

.control
set num_threads=1
save mop mon ibb
op
wrdata transistor_op.txt v(mop) v(mon) v(ibb)

* voltage injection, then current injection
save aop aon vprobep#branch vproben#branch cop con cip scp xc.xcore.sp mop mon zop zon ibb
ac dec 20 10 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 20 10 1g

* loop gain from the half-circuit quantities, positive at DC for negative feedback
let v1 = (ac1.v(aop)-ac1.v(aon))/2
let i1 = (ac1.i(vprobep)-ac1.i(vproben))/2
let v2 = (ac2.v(aop)-ac2.v(aon))/2
let i2 = (ac2.i(vprobep)-ac2.i(vproben))/2
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))

* closed-loop, input, common-mode, power-down and bias-pin responses
setplot ac1
let closed = v(cop)-v(con)
let rin = (v(cip)-v(xc.xcore.sp))*50/(v(scp)-v(cip))
let common = (v(mop)+v(mon))/2
let zpd = (v(zop)-v(zon))/2
let zbias = v(ibb)
wrdata transistor_ac.txt real(ac2.loop) imag(ac2.loop) real(closed) imag(closed) real(common) imag(common) real(rin) real(zpd) real(zbias)
.endc
.end
