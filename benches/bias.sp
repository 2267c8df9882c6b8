* kasadcdriver bias: bias_pd supply current in power-down, and vbn in operation

.include ../cells/bias_pd.spice
.include fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
xbias ibias vdd vsup 0 bench_ibias

* pd asserted at 5 us with a 1 ns edge
vpd pd 0 pwl(0 0 5u 0 5.001u {vdd})

xdut ibias pd vbn vcn vbp vcp pdo pdbo vdd 0 bias_pd

* Core gates on each bias line, as mirrors at the core's own sizes. Their drains and
* sources run from vsup, so that vdd carries the bias block and the incoming branch alone.
* vbn: stage 1 tail and sinks, error amplifier tail
xlt vsup vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xls1 vsup vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.7 l=2 nf=2 ad=7.16 as=7.16 pd=50.56 ps=50.56
xls2 vsup vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.7 l=2 nf=2 ad=7.16 as=7.16 pd=50.56 ps=50.56
xlet vsup vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vcn: stage 1 cascodes
xln1 vsup vcn 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=2 ad=5.08 as=5.08 pd=36.16 ps=36.16
xln2 vsup vcn 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=2 ad=5.08 as=5.08 pd=36.16 ps=36.16
* vbp: stage 1 top sources, stage 2 loads
xlf1 0 vbp vsup vsup sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xlf2 0 vbp vsup vsup sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xll1 0 vbp vsup vsup sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xll2 0 vbp vsup vsup sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
* vcp: stage 1 cascodes
xlp1 0 vcp vsup vsup sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xlp2 0 vcp vsup vsup sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Gear integration, as in supply.sp: trapezoidal ringing after the pd edge swamps a nA average.
.option method=gear
.save i(vdd) v(vbn)
.tran 10n 25u 0 20n

* vbn just before the edge, supply current at the end of the power-down window
.meas tran vbn_mv avg par('1e3*v(vbn)') from=4u to=5u
.meas tran ipd_na avg par('-1e9*i(vdd)') from=20u to=24.5u
.end
