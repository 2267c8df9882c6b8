* kasadcdriver one-off: on-resistance of the gain switches and leakage of the open ones

.include ../../cells/fb_network.spice

vdd vdd 0 {vdd}
vgain1 gain1 0 0

* On-resistance: every string end at 0.9 V and 1 uA through each closed switch into its
* input, so the drop across the switch is its resistance times 1 uA.
vcm cm 0 0.9
isp 0 rsp 1u
isn 0 rsn 1u
xr cm cm rsp rsn cm cm gain1 vdd 0 fb_network

* Leakage: the string at +-1.0 V differential output and the inputs held at 0.9 V, as the loop
* holds them. The closed switch then has nothing across it, so the current into each input is
* the open switch's leakage. Under mismatch the taps leave 0.9 V and the closed switch carries
* current too, so leak_na is read only without mismatch.
vinp linp 0 1.025
vinn linn 0 0.775
voutp loutp 0 1.4
voutn loutn 0 0.4
vsp lsp 0 0.9
vsn lsn 0 0.9
xl linp linn lsp lsn loutp loutn gain1 vdd 0 fb_network

.control
set numdgt=6

* gain 4, then gain 1 with the full-scale input of gain 1
op
alter vgain1 dc = $&vdd
alter vinp dc = 1.4
alter vinn dc = 0.4
op

let r4p = (op1.v(rsp) - op1.v(xr.tp4))/1e-6
let r4n = (op1.v(rsn) - op1.v(xr.tn4))/1e-6
let l4p = abs(op1.i(vsp))
let l4n = abs(op1.i(vsn))
let r1p = (v(rsp) - v(xr.tp1))/1e-6
let r1n = (v(rsn) - v(xr.tn1))/1e-6
let l1p = abs(i(vsp))
let l1n = abs(i(vsn))

* the larger of each pair, as (a + b + |a - b|)/2
let r4 = (r4p + r4n + abs(r4p - r4n))/2
let r1 = (r1p + r1n + abs(r1p - r1n))/2
let l4 = (l4p + l4n + abs(l4p - l4n))/2
let l1 = (l1p + l1n + abs(l1p - l1n))/2
let r_switch_kohm = (r4 + r1 + abs(r4 - r1))/2e3
let leak_na = (l4 + l1 + abs(l4 - l1))*0.5e9
print r4p r4n r1p r1n
print r_switch_kohm leak_na
.endc
.end
