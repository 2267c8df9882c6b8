# Design failures

Each note names the failure, what caused it and what fixed it. Figures are from the schematic
unless a note says otherwise. Each figure gives the commit it was made on and the command, run
in a git worktree of that commit, where `sim BENCH CORNERS` is short for
`signoff sim signoff/kasadcdriver.toml BENCH --corner CORNERS --samples 0`. Runs on the
extracted core follow `make gds model` in the same worktree. Where a bench had no measure for
a node or device, the figure comes from the same run with that measure added to a copy of the
deck, and the note says so. The copies are not committed.

## Common-mode loop margin of 32 degrees

The first `cm_loop` run read 31.7 deg at 4.0 MHz at tt (`sim cm_loop tt` on the cells of
29b96b5, which has no `cm_loop`, so the deck and its configuration entry were taken from
ae4142b, where the bench was first committed). The lag network (10 kOhm and 3.3 pF) put its
zero near 4.8 MHz by hand calculation, above the crossover, so the error amplifier still
integrated at the crossover and the loop had two integrators. Rlag went to three 10 kOhm units
and Clag to 48 um x 48 um, which moved the calculated zero near 1.1 MHz. With the
controlled-share change below, the loop crossed at 11 to 15 MHz with 66 to 69 deg over the
four corners (`sim cm_loop tt,ss_cold,ss_hot,ff_hot` at ae4142b, 11.3 to 14.6 MHz and 65.7
to 69.5 deg).

## Outputs latched high at ss -40 C

At ss_cold the first cut settled with both outputs at 1.70 V and `func` read 4.6 %
(`sim func ss_cold` at 29b96b5). The PMOS cascodes (L = 0.5 um) needed about 1.25 V of
source-gate voltage there, and with vcp near 0.18 V they starved the first-stage outputs. The
controlled share could not make up the difference, because its 10 kOhm degeneration and the
high threshold of L = 0.5 um devices left cmc railed at 0.15 V. The outputs, the cascodes'
source-gate voltage, vcp and cmc come from the same run with measures of those nodes added at
3.9 us (1.703 V, 1.248 V, 0.175 V and 0.147 V). The cascodes, the controlled share and the
error amplifier's mirror went to L = 0.2 um, where pfet_01v8 needs about 0.15 V less at
ss -40 C (0.150 V for a diode-connected W = 20 um device at 20 uA, from a two-device deck that
was written for this check, is not committed, and was run at ss_cold in the ae4142b worktree).
cmc then rested at 0.28 V at ss_cold and 0.90 V at ff_hot (`sim func ss_cold,ff_hot` at
ae4142b with the cmc measure added).

## Output noise of 171 uVrms

`noise` read 171 uVrms at tt against a plan of about 130 (`sim noise tt` on the cells of
29b96b5 with the deck and configuration entry of ae4142b, where the bench was first
committed). The first-stage sinks (nfet_01v8, W/L = 10/1) gave 61 % of the noise power,
almost all of it (89 %) flicker noise, in the same run with the device contributions printed.
They became W/L = 14.1/2, which keeps their current within 1.4 % of 20.7 uA over the four
corners (20.4 to 21.0 uA in `sim func tt,ss_cold,ss_hot,ff_hot` at ae4142b, with the sink
current measured) and brings the output noise to 130 uVrms at tt (`sim noise tt` at ae4142b).

## Output common-mode error near its limit at ss -40 C

The first full `signoff run` on the cells of d205379 met `cm_error` with 16.6 mV at ss_cold
(sample 6), against a budget of 13 mV. The same sample read 4.5 mV at tt, and the 4.2 mV
quoted here before did not reproduce. Both are sample 6 in `spec/values.csv` of the following
run at d205379 (16.59 mV and 4.47 mV):
`signoff sim signoff/kasadcdriver.toml dc --corner tt,ss_cold --samples 20`.
At ss_cold cmc rested at 0.28 V (`sim func ss_cold` at d205379 with a cmc measure added), which
left the error amplifier's pair and tail near triode, so its gain collapsed and the first-stage
imbalance reached the output. The controlled share's degeneration went from 10 kOhm to 5 kOhm
and the mirror's from 40 kOhm to 20 kOhm. This note said that frees about 0.1 V for cmc, an
estimate that did not reproduce, because the same measure at 8b5e042 puts cmc 0.18 V higher,
at 0.46 V. Rlag went from 30 kOhm to 20 kOhm to keep the common-mode crossover near the
differential one. The worst sample now reads 7.8 mV (ss_cold, sample 5, 7.85 mV), as in the
CI run of 8b5e042, from this run at 8b5e042:
`signoff sim signoff/kasadcdriver.toml dc --corner tt,ss_cold,ss_hot,ff_hot --samples 20`.

## DC sweep short of the full swing in mismatch samples

The first mismatch record (`make mismatch`, 200 samples at tt and ss_cold, cells of c89af57)
lost 5 of 400 `dc` runs. Those samples carried 30 to 40 mV of differential output offset, so
one end of the +-0.26 V sweep stopped between 0.997 V and 1.000 V and the measurement
rightly refused to give a figure. These figures were not rerun. They come from one
`make mismatch` run at c89af57, whose output was not kept, and a rerun takes 400 `dc` runs.
The sweep now runs to +-0.28 V, which leaves about 80 mV of room at each end (4 x 0.28 V,
less 1.0 V and 40 mV of offset).

## Input-pair dummies seen as a third device

The first drawing of stage 1 put the input pair's end dummies on the fold-node diffusion with
their gates on vss. LVS does not drop such a device, so the extracted core held a third
nfet_01v8_lvt that the schematic does not have. Every end diffusion of the pair now sits on the
tail and the dummy gates are tied to the tail too, so each dummy has all its terminals on one
net and LVS drops it. That first drawing was never committed, so its LVS result was not rerun.

## Contact spacing in a generated guard ring

Asking the nfet generator for guard-ring contacts on both the bottom and the right side
(`viagb` and `viagr`) drew ring contacts closer than the kit allows (ct.2) on the stage-2
drivers. The drivers now take contacts on the bottom side only, which is also the side that
meets the vss rail. The drawing with both sides was never committed, so its DRC was not rerun.

## Model transient stalled on its own tolerances

The first run of the model's 10 kHz transient, before the deck was first committed, set reltol
to 1e-7 with tight abstol, vntol and chgtol, to push the numerical floor far below the
harmonics. It crawled on at steps near 1e-14 s and grew to 9 GB before it was stopped. With
reltol 1e-7 alone, ngspice gave up at the first time point (timestep too small at the
common-mode loop's internal node). At reltol 1e-6 with Gear integration the run takes 0.15 s
and reads the same THD as at 1e-5, so the deck uses that, and the bench checks each result
against a second run at twice the step instead of relying on the tolerances alone. The step
size, the 9 GB, the 0.15 s and the THD comparison are readings from development runs that were
never committed, and they were not rerun.

## Model unfit for an output that folds back

While choosing the planted model fault, a copy with the output stage's loads at L = 5 um (ten
times their length) limited the output at 0.38 V differential (model bench at tt on the
schematic of that copy, which was never committed, so the figure was not rerun), and beyond
that the output fell back as the input grew. The fifth-order fit of the gain over the swing
then turned over inside its span, and the bench stopped with an error rather than a figure. We
first made the fit follow a smaller output limit (it now spans up to 90 % of the limit, and
continues straight beyond it), but a transfer that folds back cannot be described by the model
at all. The planted fault became drivers at a tenth of their width, which keeps the transfer
monotonic and moves the THD.

## Model THD 22 dB above the transistors'

The first model placed the gain's variation over the swing after its three poles, as a static
compression of the output. It read -89.4 dB of THD at 10 kHz at tt on the extracted core
(`sim model tt` at 0e27b1d), while a transient of the same extracted transistors with the same
sine, step and periods reads -111.3 dB. That transient was first committed in 0502867, whose
cells and layout match 0e27b1d, and `sim model tt` there prints it as `thd_transistor_db`
(-111.32 dB). The -113.8 dB quoted here before was the schematic's (-113.77 dB from
`sim model tt --schematic` at 0502867), so it is not set against the extracted figure. With
the bend after the dominant pole, the loop corrects it only with its gain at the harmonic,
52 dB at 30 kHz on the extracted core (read from the loop gain that `sim model tt` at 0e27b1d
writes to `transistor_ac.txt`). In the transistors the output stage sits inside its own Miller
loop, which keeps it linear at 10 kHz, and what is left of the DC bend is corrected with the
full DC loop gain. The bend is now subtracted ahead of the dominant pole, and in the CI run of
831f597 the model reads -112.8 dB at tt against -111.3 dB for the extracted transistors
(`sim model tt` at 831f597, -112.75 dB and -111.32 dB). The model bench now runs that
transistor transient at every corner and prints it beside the model's figure.

## Top cell written without the high-resistance implant

The first whole-macro LVS extracted the top cell's poly resistors as res_generic_po, not
res_high_po (a run whose log was not kept, so that count is not quoted here). One Magic
session drew every cell and wrote `fda_core.gds`, `bias_pd.gds` and then `kasadcdriver.gds`,
and only the first file of the session carried the rpm implant (GDS layer 86/20) of the
res_high_po cells: the layers of `build/gds/*.gds` were listed with the klayout module after
`make gds` at 97ac5d7, and 86/20 was in `fda_core.gds` but not in `kasadcdriver.gds`. With the
top cell written first, in a copy of the script that was not committed, the implant moved to
`kasadcdriver.gds` and left `fda_core.gds`. The implant is a bloat-all layer of the kit's GDS
output rules, and Magic wrote it only in its first `gds write`. `make gds` now runs Magic once
for each written cell (434b138).

## Macro supplies not joined to the ring

With the implant back, LVS of the top (`signoff run signoff/kasadcdriver_top.toml --only drawn`,
on 97ac5d7 with the change above) found the core's n-well and 24 NMOS bodies on nets of their
own. The procedure that lays via4 along the core's 2 um metal4 supply straps stepped from one
end to the other in 2 um steps and tested the last position against the far end less 1 um,
which rounding put 1 nm beyond: the straps got no via at all. The next run found the bias
block's PMOS well apart from vdd: its supply straps were drawn on metal3, because the procedure
that reads a subcell's pin took the layer of the first label in the pin's box, and bias_pd's
vdd rail holds other labels along its length. The loop now allows 1 nm of slack, and the pin's
layer is that of the label of its own name; the macro's LVS then matched (434b138).

## A vss cover over the detector's sense plates

The first top cell filled its whole inside with the vss ring's metal5, as a cover that keeps
routes of the microcontroller off the core's high-impedance plates. Over the detector it faced
the MIM top plates, which are sense: the macro's extraction (`signoff run
signoff/kasadcdriver_top.toml` at 4857256) put 115.8 fF between sense and vss, against 8.7 fF in
the core's own extraction and about 85 fF of room below the shelf limit. The cover is now open
over the detector (d2769b7), which leaves 14.0 fF from sense to vss in the macro. The LEF still
obstructs metal5 there, because the ring's metal5 spans the whole cell and `lef write -hide`
obstructs each layer over its whole extent.

## A LEF that no chip power grid could land on

In the review of the drawn macro (R23 in `doc/design_review.rst`), OpenROAD's `pdngen`, given
the macro's LEF and a macro grid of metal4 and metal5 straps, stopped with "PDN-0006 vdd on met4 is blocked by obstructions on met5". The LEF that `lef write
-hide` wrote from the GDS of 5e63408 had vdd as a 154 um piece of the ring's left metal4 side
and vss as a 2 um metal3 stub, because Magic writes a pin as the shapes joined to its label on
the label's own layer, and it obstructed every layer over the whole cell, the ring included.
Magic writes DIRECTION and USE from `port NAME class` and `port NAME use`, which `layout/lef.tcl`
sets, but no way was found to make it write the whole ring as the supply pins and one
obstruction per layer over the ring's inside: `lef write -hide 7.6`, which should keep the
edge band in detail, wrote the supply pins as 0.075 um slivers along the cell's edges (tried in
a scratch folder on the GDS of 5e63408). The layout script now keeps an abstract of what it
draws between the ring's inside and the cell's edge (every supply shape with its net, each
signal pin's direction and use, the inside and the detector window), and `layout/lef.tcl`
replaces Magic's supply pins and obstructions with the ring and one rectangle per layer over
the inside. signoff's LEF check judges the result against the layout.

## A core vss strap under the ring's vss band

The first ring drawn as supply pins took the core's vss up a metal4 strap that ended under the
vss ring's top metal5 band. A chip's vss straps come down onto that band through via4 from
metal5 and stack to metal4 beneath it, and `make integration` showed `pdngen` losing a via
there to the core's own metal4 of the same net. The core's vss now joins the vss ring's left
metal4 side by two metal4 bars, and no metal4 of the core lies under the vss band (6ef2376).

## PMOS capacitors drawn at the wrong offsets

The first PMOS capacitors (vbp's bypass and the lag node's) placed their metal1 gate bars at
offsets read off a generator cell drawn in a scratch session, 0.595 um too high for the cells
as `device_at` places them in the layout script, so each bar lay across the sources and drains.
LVS of `signoff/fda_core.toml` reported the lag node with 76 PMOS sources and drains and the
gates on nets of their own. The offsets are now read from the placed cells in the core's GDS
(diffusion from y + 0.5, sources and drains at x + 0.325) and written into `pmos_cap`.

## A vbp capacitor under aop alone

The vbp bypass was first two rows of PMOS capacitors under the feedback array, on either side
of aop. aop's wiring then ran over the capacitors' well and tap (vdd) where aon's ran over the
substrate, and sp's channel beside their well: in the macro outp carried 65.30 fF to vss and
outn 70.99 fF (8.4 % apart), and in the core sp 21.13 fF and sn 23.40 fF (`benches/cover_caps`
read on the extractions of `make cover` before 5aa60c7). Two more rows, mirror images of the
first about the core's centre line above the feedback array, give aon and sn the same
surroundings: 65.28 fF and 67.06 fF, 2.7 % apart, and 21.13 fF and 21.86 fF (5aa60c7).

## Capacitors in short fingers slowed the benches

The PMOS capacitors were first drawn in l = 4 um fingers, which the extraction makes 72
transistors, and the core grew from 103 to 175. The rows of `signoff run
signoff/kasadcdriver.toml` took 629 s against 439 s in the CI run of 281ff15, with the model
bench not run (at 5aa60c7, before `make model`). In l = 8 um and l = 10 um fingers (32
transistors, f6b5408) the whole fresh-clone CI run still took 12 min 55 s. A `dc` run at tt
took 22.9 s on that netlist and 17.8 s with the capacitors' transistors deleted from a copy
(17.6 s on the netlist of dbfb514), and the `dc` runs, 85 per CI run with the mismatch samples,
take most of its time. The capacitors are now one finger of l = 20 um per lag device and two of
l = 16 um per vbp row, the same areas in 16 transistors, 119 in the core. By a hand estimate
each bank's channel resistance is about a quarter of its reactance at the loops' crossovers
near 10 MHz, and `cm_loop` on the extracted macro moved by 0.05 deg or less at the four corners
(`signoff sim signoff/kasadcdriver.toml cm_loop wake --corner tt,ss_cold,ss_hot,ff_hot
--samples 0` at ba611f3 against f6b5408). The model bench's transistor DC sweep, 90 s of its 110 s at
each corner, now runs in four parts side by side with its AC and supply runs, and gives the
same table to 1e-10 V.

## The function run stopped at its last time point

With the PMOS capacitors in the core, `func` at ff_hot stopped at its very last time point,
10 us, with "Timestep too small ... trouble with node vpd#branch" (`signoff run
signoff/kasadcdriver.toml` at f6b5408), so the row `function` had no value there. Ending the run
at 10.1 us moved the failure to 10.1 us on the next netlist (the CI run of 4043397). The node it
names is the current of the ideal source on pd: with trapezoidal integration that current rings
from one time step to the next after the pd edge and never dies out, the same ringing that made
`supply.sp` and `bias.sp` use Gear integration, and the step control met it at the end point.
`func.sp` now uses Gear integration and ends at 10 us again. Its settled errors at the levels
with no input (d1, d4) fell from about 1e-6 V to 1e-9 V or less, the largest error moved from
0.0128 % to 0.012786 % at ff_hot, and the run went through at the four corners and the eight
crossings (`signoff sim` of `func` at both sets, at 4043397 with the change).

## Outputs 8 % apart in their capacitance to vss

The core's extraction at 4857256 (`signoff run signoff/fda_core.toml --only pex,lvs`) gave
outp 25.15 fF and outn 27.21 fF to vss. Inside the detector, inn ran 35 um of metal2 over the
resistor strips to the far MIM's bottom plate, and inp only 10 um to the near one. inp's metal2
now runs on to the same point (d2769b7), and the same command gives 26.55 fF and 26.36 fF.

## Bias mirrors in narrow fingers

With `bias_pd` drawn, the supply current at tt on the extracted macro fell to 375.3 uA from
445.8 uA on the schematic (`sim supply tt` and `sim supply tt --schematic` at d2769b7), and the
differential loop's margin at tt fell to 73.7 deg (`sim dm_loop tt` at d2769b7) from 77.3 deg
with `bias_pd` from its schematic (`signoff sim signoff/fda_core.toml dm_loop --corner tt
--samples 0` at d2769b7). The drawn mirrors split
XMDN, XMNB and XMNC into 1.25 um fingers and XMPB and XMPN into 2.5 um fingers, and the kit's
devices carry a different current per um at those widths: at the same gate voltage an l = 0.5
PMOS carries 37 % more per um at 2.5 um than at 10 um, and an l = 1 NMOS 8 % less at 1.25 um
than at 5 um (operating points of single devices at tt in a deck that was not committed). vbp
sat 23 mV above the schematic's (0.7523 V against 0.7291 V, from an operating point of
`bias_pd` alone with 10 uA in, on its extracted netlist and on its schematic, in a deck that
was not committed), so every PMOS of the core that vbp sets carried less than it was sized
for. The NMOS mirror is now drawn in 2.5 um fingers and the PMOS mirror in one 10 um finger per
device, as wide as the stage-2 loads' fingers, with the two end dummies listed in the schematic
because they share a drain stripe (0e2da50). The same deck gives vbp 0.7291 V and vbn 1.5 mV
above the schematic's, and at tt on the extracted macro the supply current is 447.5 uA and the
differential loop's margin 77.1 deg (`signoff sim signoff/kasadcdriver.toml supply cm_loop
dm_loop --corner tt --samples 0` at 0e2da50).

## Macro area twice the aim

The aim was the whole macro within 20,000 um2. The drawn macro measures 212.2 um x 188.6 um,
40,021 um2 (`python3 doc/lef_pins.py build/lef/kasadcdriver.lef` after `make gds lef` at
73a98e8). Matching and the critical nets won: the plates of the error amplifier's lag
capacitor (four 24 um MIMs), the two Miller capacitors and the two detector capacitors alone
cover 12.5 % of the macro (5,012 um2 of cap_mim, read from the GDS with the klayout module), the feedback array keeps Rin and every Rf unit of both sides in one common-centroid
array of 1.41 um strips, and outp and outn run as mirror images. The core's outline is
191 um x 136 um, of which block outlines cover 58 % and devices 36 %
(`python3 doc/fill.py build/gds/fda_core.gds fda_core` at 73a98e8).

## Outputs held at vss at gain 1

With the tapped strings in place and the first stage's old split (pair 30 uA per side, fixed
share 30 uA, sinks 20 uA), `startup` at gain 1 left both outputs at vss after the clamp: it
read 887.7 mV at tt, 890.4 mV at ss_cold and 882.7 mV at ss_hot, and 0.84 mV at ff_hot
(`sim startup tt,ss_cold,ss_hot,ff_hot --at gain1=1 --schematic` at 9f47009 with the
`fc_stage1` and `cs_stage2` of c33a003). With both outputs at vss the gain-1 tap sits at
0.45 V, where the lvt pair carries almost nothing, and the fixed share then beats the sinks, so
o1 stays high and the drivers hold the outputs down. `dm_loop` at gain 1 fell into the same
state inside its AC runs and read -44.9 dB of loop gain at 1 kHz (`sim dm_loop tt --at
gain1=1 --schematic` at c33a003 with the gain benches of 9f47009). The sinks now draw 35 uA and
the fixed share 32 uA, between the sinks and the pair's 30 uA, with the controlled share at
33 uA: `startup` reads 1.06 to 1.37 mV at both gains and all four corners (`sim startup
tt,ss_cold,ss_hot,ff_hot --at gain1=0,1 --schematic` at 9f47009).

## Gain-1 margin of 55 deg

With the gain-4 compensation, the differential loop at gain 1 crossed at 24 to 31 MHz with
55.1 to 57.4 deg of margin (`sim dm_loop tt,ss_cold,ss_hot,ff_hot --at gain1=0,1
--schematic` at 9f47009 with the nulling resistors at l = 3). The nulling resistors went to
l = 12, which puts the Miller zero in the left half plane near the gain-1 crossover: 74.1 to
80.4 deg at gain 1 and 85.6 to 91.7 deg at gain 4 on the schematic, with at least 17 dB of
gain margin (same command with l = 6, 9 and 12; l = 12 was kept). The Miller capacitors were
left as they are, so the gain-4 step keeps its speed.

## Model bandwidth 11 % off after the nulling resistor grew

After the nulling resistors grew, the model bench's `model_bw` read 10.99 % at tt against its
limit of 10 % (`sim model tt --schematic` at 9f47009 before the change below). The loop-gain
fit up to 300 MHz settled on two equal poles near 400 MHz and a right-half-plane zero, which
the longer resistor's zero and the poles above it do not have, and missed the loop near its
crossover. The fit now stops at 50 MHz, about four times the gain-4 crossover, which is the band
that sets the closed-loop bandwidth: 0.35 to 3.17 % over the four corners (`sim model
tt,ss_cold,ss_hot,ff_hot --schematic` at 9f47009). The model's own rebuild as a two-stage
macromodel is separate work.

## Power-down current of 124 nA from the switch drivers

The first CI run with the gain setting (1056869) read 124.4 nA of power-down current at ff_hot
and 85 C against 44.9 nA before, within the limit of 200 nA but with most of its room gone. An
operating point of the supply deck with pd high, at ff_hot and 85 C on the schematic, gave the
current of each device in `fb_network` (deck not committed): the driver inverters' PMOS, off
with 1.89 V across at l = 0.15, carried 79.6 nA, and the switches under 10 pA. A single
pfet_01v8 of w = 2 leaks 80 nA at l = 0.15 there and 4.4 pA at l = 0.25 (a three-device deck
that is not committed). Both PMOS are now l = 0.25, and `supply` reads 44.87 nA at ff_hot and
85 C on the extracted core (`sim supply ff_hot,tt` at the commit that made the change), while
`mode_change` still settles in 80.6 ns at ss_cold.
