# kasadcdriver

kasadcdriver is a fully differential ADC driver for the SKY130 microcontroller, delivered as a
hard macro. It amplifies a differential input by 4 with res_high_po feedback, or by 1 with the
`gain1` pin high, drives 2.0 Vpp differential into 2 pF per side, and holds its output common mode at the 0.9 V reference on
`vocm`. The common mode is sensed by two matched res_high_po resistors with cap_mim_m3_1
capacitors across them, so the detector costs no headroom and its reading does not move with
the differential swing. A power-down pin turns every branch off, the incoming bias current
included. It runs from 1.71 V to 1.89 V and from -40 C to 85 C.

## Block diagram

```
              fb_network               fc_stage1             cs_stage2
 inp ──10k─tp4─15k─tp1─25k── outn
          └─S4─┴─S1─ sp ────────────► NMOS-input ──o1p──► NMOS CS, Cc + Rz ──aop ─ outp ──┬── 2 pF
 inn ──10k─tn4─15k─tn1─25k── outp                                                         │
          └─S4─┴─S1─ sn ────────────► folded      ──o1n──► NMOS CS, Cc + Rz ──aon ─ outn ──┼── 2 pF
 gain1 ──► two inverters ──► g1, g1b   cascode                                             │
                                        ▲ cmc                                              │
                       vocm ──► cm_erramp (5T, lag network) ◄── sense ── cm_detector (R ∥ C)┘

 ibias ──► bias_pd ──► vbn vcn vbp vcp to every block        pd ──► bias_pd ──► pdo, pdbo
```

Each side's feedback is one res_high_po string of ten 5 kOhm units, 50 kOhm from its input to
the opposite output. With gain1 low the amplifier input takes the tap 10 kOhm from the input
(tp4, tn4), so Rin = 10 kOhm and Rf = 40 kOhm and vod = outp - outn = 4 (inp - inn). With gain1
high it takes the tap halfway along (tp1, tn1), 25 kOhm and 25 kOhm, so vod = inp - inn. The
switches S4 and S1 are lvt transmission gates in series with the input gates, so they carry no
signal current and add no gain error, and the load on the inputs and outputs is the same in
both modes. Two inverters make their drives from gain1, so the macro holds no logic.

The first stage is a folded cascode with an nfet_01v8_lvt input pair, and the second is a
class-A NMOS common-source pair with PMOS loads and Miller compensation. The nulling resistor in series with
each Miller capacitor is larger than 1/gm of the output driver, so its zero lies in the left
half plane near the gain-1 crossover and adds phase there, and the same compensation serves
both gains. The first stage's top sources carry 65 uA per side: a fixed share of 32 uA, above
the input pair's 30 uA, and a share of 33 uA that the error amplifier controls. The sinks draw
35 uA, more than the fixed share, so that the outputs cannot stay at vss while the input pair
is off (both outputs at vss put the gain-1 tap at 0.45 V), and the fixed share alone keeps the
fold alive after power-down, while the error amplifier brings cmc down from vdd. The error amplifier drives a
degenerated share of the first stage's PMOS top sources. A series resistor (10 kOhm) and
capacitor (four MIM plates with PMOS capacitors under them) from cmc to vdd flatten its gain
above a zero near 1.7 MHz, so the common-mode loop crosses on the Miller integrator alone, near
the differential loop. vbp, which sets every PMOS current of the core, is bypassed to vdd by
PMOS capacitors inside the core, so that the outputs' coupling into it does not move those
currents with the output common mode.

## Pins

| pin | direction | side, metal | function |
|---|---|---|---|
| inp, inn | input | left, metal3 | differential input, 0.9 V common mode |
| outp, outn | output | right, metal3 | differential output, 0.9 V common mode, 2 pF per side |
| vocm | input | bottom, metal2 | output common-mode reference, 0.9 V |
| ibias | input | bottom, metal2 | 10 uA bias current into the macro |
| pd | input | bottom, metal2 | power-down, high active, 1.8 V CMOS |
| gain1 | input | bottom, metal2 | gain select, high for gain 1, low for gain 4, 1.8 V CMOS |
| vdd | power | outer ring, metal4 sides and metal5 top and bottom | 1.71 V to 1.89 V |
| vss | ground | inner ring, metal4 sides and metal5 top and bottom | |

Every signal pin is 1 um wide, centred on a routing track of the kit's standard-cell
technology LEF, and runs 7.6 um in from the edge to the inside of the ring. The supply pins
are the whole ring, so a chip's power grid lands on it anywhere along its four sides.

## Results

The tables come from the CI run (`bash .ci/run` in a fresh clone, empty HOME, Debian's Python
3.13 first on PATH) of commit 5a7c8ea on 2026-12-26, printed from its output folder by
`doc/results_table.py`. Every transistor figure comes from the extracted layouts of `fda_core`
and `bias_pd` (Magic, capacitance only), with nothing simulated from a schematic, and the loop
benches carry what the top cell adds to the core's nodes (`benches/cover.spice`). The model's
rows come from the Verilog-A model fitted to that netlist at each corner. Every bench of
`signoff/kasadcdriver.toml` ran at the four locked corners (tt, ss_cold, ss_hot, ff_hot), with
20 fixed-seed mismatch samples where the rows ask for them, and the benches that take gain1 ran
at both gains where a row asks. The run took 14 min 3 s on 8 cores from start to end, installs
included: `make` took 60 s (the Python environment, the views, the model, and func, dc and step
at tt) and `make test` 781 s. Of that, `signoff run signoff/kasadcdriver.toml` took its rows
582 s (the 169 `dc` runs with the mismatch samples at both gains most of all, then the model
bench's fits and transients at every corner) and its three planted faults 109 s; the macro's
configuration took about 70 s, and the measurement tests, the views built again, the antenna
check and the two blocks' configurations the rest. `doc/datasheet.md` carries the same tables,
with the figures the benches print beside their rows.

Every locked row holds at gain 4. The rows at gain 1 are the project's own, each with the limit
of its gain-4 row, and `mode_change` times the switch between the two.

At gain 4 (gain1 low), and the mode change, which drives gain1 itself:

| row | what | limit | typical (tt) | worst | at | unit |
|---|---|---|---|---|---|---|
| function_tt | Function at typical: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.01019 | 0.010193 | tt | % |
| function | Function at every corner: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.01019 | 0.014893 | ff_hot | % |
| linearity | DC transfer over +-1.0 V differential output, worst \|deviation\| from the best-fit line | at most 2 | 0.004227 | 0.0062686 | ff_hot | mV |
| cm_error | Worst \|output common mode - 0.9 V\| over the DC sweep, corners and mismatch | at most 20 | 4.24 (median of 20 samples) | 8.1902 | ss_cold sample 15 | mV |
| gain_error | Closed-loop gain error against 4 at the macro pins, untrimmed | no limit | 0.02006 | 0.020061 | tt | % |
| step_settle | 1 V differential output step settles within 1 mV | at most 500 | 85.99 | 106.61 | ss_hot | ns |
| wake_settle | From power-down release, 0.25 V differential input: output within 1 mV of final | at most 2 | 0.7022 | 0.85831 | ss_cold | us |
| startup | \|Output common mode - 0.9 V\| after a supply ramp from 0 V with pd low | at most 20 | 2.021 | 2.5886 | ss_cold | mV |
| pd_current | Power-down supply current at 85 C, bias branch included | at most 200 | 6.735 (temp=85) | 44.874 | ff_hot temp=85 | nA |
| supply_current | Supply current, bias branch included | at most 600 | 489.1 | 489.11 | tt | uA |
| pm_dm | Differential loop phase margin, common-mode loop closed | at least 55 | 84.67 | 82.467 | ff_hot | deg |
| pm_cm | Common-mode loop phase margin, differential loop closed | at least 55 | 85.96 | 78.959 | ff_hot | deg |
| det_shelf | Detector common-mode transfer shelf, in place, error-amplifier input and wiring as load | at least -0.5 | -0.2181 | -0.22851 | ff_hot | dB |
| det_mismatch | Worst \|detector sensing error\| at +-1.0 V differential output, resistor mismatch | at most 3 | 0.3867 (median of 20 samples) | 1.4609 | tt sample 15 | mV |
| det_load | Detector differential load on the outputs, R1 + R2, under mismatch | no limit | 909.9 to 915.3 (3sigma of 20 samples) | 909.86 | tt, 3sigma of 20 samples | kOhm |
| thd | THD at 10 kHz, 2.0 Vpp differential output (model) | at most -70 | -111.9 | -108.52 | ff_hot | dB |
| model_bw | Model against transistors: closed-loop -3 dB bandwidth error | at most 10 | 1.915 | 3.8339 | ss_hot | % |
| noise | Integrated output noise, 1 kHz to 1 MHz, from .noise | at most 220 | 148.4 | 168.19 | ss_hot | uV |
| thd_stretch | THD at 10 kHz, 2.0 Vpp differential output (model), stretch | at most -76 | -111.9 | -108.52 | ff_hot | dB |
| linearity_ff_hot_low_supply | DC transfer over +-1.0 V differential output at ff, 85 C, 1.71 V, resistors and capacitors low | at most 2 | not run at tt | 0.008382 | ff_hot vdd=1.71 | mV |
| mode_change | After gain1 toggles either way under a DC input, output within 1 mV of final | at most 500 | 79.09 | 99.207 | ss_hot | ns |

At gain 1 (gain1 high):

| row | what | limit | typical (tt) | worst | at | unit |
|---|---|---|---|---|---|---|
| function_gain1 | Function at gain 1: settled \|vod - vid\| over 2 V full scale | at most 1 | 0.004955 (gain1=1) | 0.0073402 | ff_hot gain1=1 | % |
| linearity_gain1 | DC transfer at gain 1 over +-1.0 V differential output, worst \|deviation\| from the best-fit line | at most 2 | 0.001921 (gain1=1) | 0.0029123 | ff_hot gain1=1 | mV |
| cm_error_gain1 | Worst \|output common mode - 0.9 V\| over the DC sweep at gain 1, corners and mismatch | at most 20 | 4.24 (median of 20 samples) | 8.1957 | ss_cold gain1=1 sample 15 | mV |
| step_settle_gain1 | 1 V differential output step at gain 1 settles within 1 mV | at most 500 | 40.17 (gain1=1) | 49.355 | ss_hot gain1=1 | ns |
| wake_settle_gain1 | From power-down release at gain 1, 1.0 V differential input: output within 1 mV of final | at most 2 | 0.6551 (gain1=1) | 0.8132 | ss_cold gain1=1 | us |
| startup_gain1 | \|Output common mode - 0.9 V\| at gain 1 after a supply ramp from 0 V with pd low, and after both outputs are clamped to vss | at most 20 | 2.021 (gain1=1) | 2.5894 | ss_cold gain1=1 | mV |
| pm_dm_gain1 | Differential loop phase margin at gain 1, common-mode loop closed | at least 55 | 70.19 (gain1=1) | 67.644 | ff_hot gain1=1 | deg |
| pm_cm_gain1 | Common-mode loop phase margin at gain 1, differential loop closed | at least 55 | 84.86 (gain1=1) | 77.826 | ff_hot gain1=1 | deg |
| noise_gain1 | Integrated output noise at gain 1, 1 kHz to 1 MHz, from .noise | at most 220 | 64.5 (gain1=1) | 73.531 | ss_hot gain1=1 | uV |

The linearity_ff_hot_low_supply row is the project's own. It holds the crossing of fast, hot
and low supply with low resistors, where the PMOS loads have their least headroom. All four
configurations ended in SIGNOFF PASS, and `signoff/pending` holds only the antenna row, whose
check `make antenna` runs in CI and passed. On the whole drawn macro
(`signoff/kasadcdriver_top.toml`) DRC is clean, LVS matches 131 devices and 10 ports, the LEF
passes signoff's check, a 1 V differential step settles in 81.2 to 87.8 ns at tt, ss_cold and
ff_hot at gain 4 (`step_settle_macro`, against 500 ns) and in 38.9 to 45.0 ns at gain 1
(`step_settle_macro_gain1`), and the detector shelf reads -0.2152 to -0.2287 dB
(`det_shelf_macro`, against -0.5 dB). `fda_core` alone matches 111 devices and 16 ports and
keeps 82.5 to 87.3 deg of differential phase margin at gain 4 and 67.8 to 72.0 deg at gain 1
(tt, ss_cold and ff_hot); `bias_pd` alone matches 20 devices and 10 ports and
draws 44.1 nA at most in power-down at 85 C. All six planted
faults were caught. `doc/extracted.md` sets the schematic and extracted figures of an earlier
commit side by side, and `doc/corner_crossings.md` holds both gains at eight more corners.

## Layout

The whole macro is drawn by one Magic script, `layout/kasadcdriver.tcl`, from the kit's device
generators. `make gds` runs it in an empty `build/gds/`, once for each cell it writes:
`fda_core.gds` (amplifier, detector and feedback resistors), `bias_pd.gds` and the top cell
`kasadcdriver.gds`. `make lef` writes `build/lef/kasadcdriver.lef` from the top cell's GDS
with Magic's `lef write -hide`, and `cells/kasadcdriver.v` is the macro's Verilog view, a module
with the same pins and nothing inside.

The macro measures 212.2 um x 188.78 um (40,059 um2), of which the block outlines cover 43 %
and the devices 27 %; the core measures 191 um x 136 um (25,976 um2), of which its blocks cover
62 % and its devices 41 % (`python3 doc/fill.py build/gds/CELL.gds CELL` at 5a7c8ea, which reads
the generators' cells and the blocks from the GDS). The gain setting fitted inside the same
outline. The aim of 20,000 um2 for the whole macro was
missed, because the capacitors and the matched arrays set the size; `doc/failures.md` says
where the area goes.

![kasadcdriver layout](doc/plots/kasadcdriver_layout.png)

The plot is drawn from `build/gds/kasadcdriver.gds` by `make layout-png`
(`doc/plots/layout.py`), each layer in its own colour, metal5 as outlines so that the core
shows through the cover.

**Top cell.** A supply ring runs round the cell, vdd outside and vss inside, each 3 um wide
with a 1.6 um gap, the sides on metal4 and the top and bottom on metal5, joined by via4 at the
corners. The ring is the macro's power: the LEF gives each ring's four sides as its supply pin
(USE POWER and USE GROUND). A metal5 cover of vss lies over the inside as a shield, so that no
route of the microcontroller passes over the Miller plates or the error amplifier's lag node.
It is drawn 1.6 um clear of the vss ring's bands, so that the vss pin stays on the ring, and is
tied to vss through via4 on the core's vss strap. It is left open over the detector, whose top
plates are sense (the cover put 107 fF on sense there, against about 85 fF of room below the
shelf limit). The LEF obstructs every layer, metal5 included, with one rectangle over the
inside of the ring, window included. `bias_pd` sits at the bottom, centred under the core's
bias pins, and a channel of one metal2 track per line joins them. The core sits above, raised
until its centre line lies halfway between two metal3 tracks, so that the pins of each pair can
be mirror images on tracks. aop joins outp and aon joins outn by two straps on metal3 at the
core's right edge, mirror images of each other about the core's centre line. The signal pins
leave on the layer whose preferred direction leaves their edge (metal3 on the left and right,
metal2 at the bottom), each centred on a routing track.

**Core.** The signal path runs left to right along the bottom row: stage 1, stage 2 and the
feedback array, with the p side below the centre line. The feedback array sits beside stage 2,
so its output ends reach the right edge directly, and outp and outn run to their pins and up to
the detector, 77 um and 73 um of route. The gain switches lie on their side west of the array,
S1 and S4 of each half mirror images about the centre line, with the PMOS of both halves in one
well, and their two driver inverters sit under the p-side switches, where gain1 comes up from
the core's bottom edge without meeting a tap or a summing node. The summing nodes sp and sn
run in two channels, mirror images of each other, each between a vss shield and stage 2's vdd
rail. The error amplifier lies above stage 1, so that cmc drops straight into it, and the
detector beside it, so that sense is one short wire. vbp's bypass capacitors lie in four rows
beside stage 2, two under the feedback array and their mirror images above it, so that aop and
aon, sp and sn pass the same wells and taps. In the core's extraction of the CI run named above, the
capacitors to vss add up to 27.23 fF on outp and 26.73 fF on outn, and to 16.18 fF on sp and
17.01 fF on sn; all of sp's capacitance comes to 38.21 fF against 36.99 fF on sn, a gap of 1.22 fF,
against 0.92 fF in the extraction of c33a003 before the gain switches were drawn; stage 1 gives
most of it, and the rest comes with pd and pdb, which pass beside sp's new drop. The gain-4 taps tp4 and tn4 carry 8.93 fF each and the gain-1 taps 9.19
fF each. gain1 crosses aop once at right angles, and extracts 0.27 fF to sp.

| block | matching |
|---|---|
| fb_network | all twenty 5 kOhm units of both strings in one array of 1.41 um strips, D N P N P N P P N P P N N P N N P N P N P D, each string's centroid on the array's centre line and the n string's wiring the mirror image of the p string's, dummy strips at both ends; the switches of the two halves mirror images |
| fc_stage1 | input pair as one diffusion, D D AA BBBB AA D D, in a p-tap ring with the tail, the n-well 3 um or more away; the sinks side by side in one diffusion, A B B A |
| cs_stage2 | halves mirrored; the two Miller MIMs side by side, bottom plates on aop and aon |
| cm_detector | R1 and R2 as nine 50 um strips each, interleaved D A B B A ... A B D; the two MIMs side by side, top plates on sense facing each other |
| cm_erramp | input pair as one diffusion, D A B B A D; PMOS mirror D A B B A D, centred in its well; lag MIMs in a 2 x 2 block with their bottom plates on vdd, and the lag node's PMOS capacitors under them in one well |
| vbp bypass | four rows of PMOS capacitors, mirror images about the core's centre line, each pair in one well with a tap row under aop or aon |

**bias_pd** is a strip under the core. Its NMOS devices stand on the vss rail along the bottom
edge and its PMOS devices hang from the vdd rail along the top edge, both rails running the
full width to the ring. Between the rows lies a channel of one metal2 track per net. The small
switches lie on their side so that every terminal reaches the channel on a straight metal1
column. The switches sit beside the lines they cut or pull: XMSW and the vbn clamp left of the
NMOS mirror, XMSB and XMSC under the PMOS mirror, the vbp and vcp pull-ups beside it, and the
vcn clamp beside the weak diode XMNN.

| bias_pd | matching |
|---|---|
| NMOS mirror | XMNB (B), XMDN (A) and XMNC (C) as one 8-finger device of 2.5 um fingers, dummy BB AA CC dummy, the diode in the middle, in a p-tap ring |
| PMOS mirror | XMPB and XMPN as one 4-finger device of 10 um fingers, dummy XMPB XMPN dummy, sharing the middle source, in an n-tap ring |

The mirror fingers are as wide as the fingers of the core devices that they set (the stage-2
loads' are 10 um), because the kit's devices carry a different current per um at other
widths; `doc/failures.md` keeps the narrow first drawing. The PMOS dummies share a drain stripe
with their neighbours, so the schematic lists them. Every source stripe has its own metal2 strap
into its rail, so that no finger's source sits behind more li than another's.

## Behavioural model

`model/kasadcdriver.va` is a Verilog-A model of the macro at its pins, compiled with OpenVAF by
`make model`. It holds the input and feedback resistors of both gains, selected by its `gain1`
pin, the open-loop gain with three poles and a zero, the gain's variation over the output
swing, the output limit, the common-mode loop, the supply current and the power-down state. The
command bench `model` (`benches/model.py`) fits every parameter at each corner from transistor
runs on the extracted blocks, all at gain 4, then runs the model for the `thd` and `model_bw`
rows. The gain-1 resistors are the fitted string cut at its midpoint, and no row compares the
model with the transistors at gain 1. The loop gain is fitted up to 50 MHz, about four times its
gain-4 crossover, because the nulling resistor's zero and the poles above it need more terms
than the model has (`doc/failures.md`). The bench also runs the same 10 kHz sine on the
transistors, and in the CI run that the results name the two read -111.9 dB (model) and
-110.7 dB (transistors) at tt. The fitting, THD and bandwidth code is in `measure/` and uses
numpy and scipy. `doc/datasheet.md` gives the model's equations, where each parameter comes
from, and what the model leaves out.

The macro has no logic: pd is decoded by two transistor inverters in `bias_pd`, and gain1 by
two more in `fb_network`, which drive the switches statically. So there is no RTL, logic
testbench or logic fault.

## Integration

The only digital flow the macro meets is the microcontroller's, which `make integration`
stands for in small. Yosys reads `cells/kasadcdriver.v` as a blackbox inside a small wrapper
(`tests/cases/kasadcdriver_wrapper.v`), and one OpenROAD script, `layout/integration.tcl`,
takes the netlist through the steps a chip's flow would:

1. It reads the kit's technology LEF and the macro's LEF, links the netlist, and checks that
   vdd and vss are USE POWER and USE GROUND.
2. It makes a die with the kit's standard-cell rows (site unithd), places the macro unrotated at
   a point on the met4 track grid and the row grid, and cuts the rows for 10 um round it.
3. It builds a power grid: met1 rails on the rows, met4 and met5 straps 1.6 um wide at a 40 um
   pitch, the met5 straps as the die's supply pins, and a macro grid with no halo that joins
   met4 and met5 to the ring. The macro's vdd and vss join the chip's vccd1 and vssd1 by name.
4. It counts the chip's vias that land on each supply pin, and runs `check_power_grid` on each
   net.
5. It places die pins for the eight signal nets (met3 and met2), routes them globally and in
   detail, and runs the antenna check.

It prints one `check` line per figure and fails on any OpenROAD error, any DRC violation the
detailed router leaves, any antenna violation, any macro pin left unconnected (a signal pin
must have a routed wire on both the macro's pin and the die's, a supply pin landed vias and a
clean `check_power_grid`), and any signal pin off its routing track. On the commit of the CI
run that the results name it gave:

| check | result |
|---|---|
| tracks | 8 of 8 signal pins on the track grid |
| vdd | 18 vias land on the outer ring, on all four sides |
| vss | 10 vias land on the inner ring, on its metal5 bands |
| power grid | `check_power_grid` finds every shape of both nets connected |
| routing | 0 DRC violations after detailed routing |
| antennas | 0 antenna violations |
| open pins | 0 of 10 macro pins unconnected |

The chip's met5 straps stop at the macro's metal5 obstruction, 7.6 um in, so they land on the
vdd ring's metal4 sides but not on the vss ring's, which lie behind the vdd side. vss takes
the chip's met4 straps that pass under the vdd band and end on the vss band, and its sides are
joined to the bands at the ring's corners.

## Planted faults

Each fault is a patch that a test applies to a copy of the project. Its first lines say that it
is a deliberate test bug.

| patch | slip | configuration | caught by |
|---|---|---|---|
| `tests/faults/erramp_inputs_swapped.patch` | the error amplifier's inputs swapped, in the schematic and the layout script | `signoff/kasadcdriver.toml` | `spec:function_tt` |
| `tests/faults/detector_mim_reversed.patch` | one detector MIM turned over in the layout script | `signoff/fda_core.toml` | `lvs` |
| `tests/faults/output_drivers_narrow.patch` | the output drivers at a tenth of their width, in the schematic and the layout script | `signoff/kasadcdriver.toml` | `spec:thd` |
| `tests/faults/bias_links_crossed.patch` | the vbn and vcn links between `bias_pd` and `fda_core` crossed in the top cell | `signoff/kasadcdriver_top.toml` | `lvs` |
| `tests/faults/ring_nets_swapped.patch` | the supply ring's two nets swapped where the top cell records them for the LEF | `signoff/kasadcdriver_top.toml` | `lef` |
| `tests/faults/switch_drives_crossed.patch` | the p side's gain switches given each other's drives, in the schematic and the layout script, so that with gain1 high the p side stays on the gain-4 tap | `signoff/kasadcdriver.toml` | `spec:function_gain1` |

The ring fault passes both of the project's own checks of the LEF: `make integration` powers
and routes the macro with the swapped pins (the chip's grid lands vccd1 on whichever ring the
LEF calls vdd), and `tests/test_lef_pins.py` checks the pins' kinds, layers and places but not
which ring carries which net. Only signoff's `lef` check, which compares the LEF with the
layout, catches it. With the patch applied to a worktree of 244642c, `make integration` passed,
landing the chip's vccd1 on the inner ring through 10 vias, and `tests/test_lef_pins.py` passed
8 of 8.

## Tools

The project needs the `signoff` sign-off command, which judges every row against the locked
limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. The benches also need ngspice, the
layout needs Magic, the model needs OpenVAF, the integration check needs Yosys and OpenROAD,
all need the SKY130 PDK under `$PDK_ROOT` (sky130A), and the measurements need Python 3 with
the packages in `requirements.txt`. The pins there are the newest releases that install on
the machine's Python 3.11 (scipy 1.18 needs Python 3.12), and they install on Debian's Python
3.13 too. The layout plots use the klayout module of `$PYTHON_EXE`.

Run `make` first. It builds the project's own Python environment at `.venv` from
`requirements.txt` (`python3 -m venv`, then pip inside it), before any signoff call, so it
works where the system Python refuses pip. The configurations call that interpreter by its
path (`.venv/bin/python -m measure.settling wake`), so a direct `signoff run` or `signoff sim`
from a shell works once `make` has run. CI installs `make`, `patch` (signoff applies each
planted fault with `patch`) and `python3-venv` from Debian, and nothing with pip.

```
make              # the main job: the Python environment, GDS, LEF, the integration run, the model, then func, dc and step at typical
make gds          # the drawn cells, build/gds/{fda_core,bias_pd,kasadcdriver}.gds
make lef          # the macro's LEF, build/lef/kasadcdriver.lef
make integration  # the macro in a chip's flow in small: placed among rows, powered by a met4/met5 grid, signal nets routed
make antenna      # Magic's antenna check on the whole macro
make model        # the Verilog-A model, build/model/kasadcdriver.osdi
make test         # CI: measurement tests, the views, the antenna check, the model, signoff run on every configuration, the cover check, open items
make cover        # benches/cover.spice anew from the core's and the macro's extractions
make layout-png   # the layout plot, doc/plots/kasadcdriver_layout.png
```

| configuration | checks |
|---|---|
| `signoff/kasadcdriver.toml` | every row of the specification and the project's own, gain-1 rows included, on the extracted `fda_core` and `bias_pd` |
| `signoff/kasadcdriver_top.toml` | the whole drawn macro: DRC, LVS, extraction, its LEF, the step settling at both gains and the detector shelf at tt, ss_cold and ff_hot, and the crossed-bias-links and ring faults |
| `signoff/fda_core.toml` | the drawn core: DRC, LVS, extraction and the differential loop's phase margin at both gains at tt, ss_cold and ff_hot |
| `signoff/bias_pd.toml` | the drawn bias block: DRC, LVS, extraction and its power-down current at 85 C |

Some checks are left out or taken differently, and each is written down here:

- signoff's DRC runs no antenna rules and no density rules (the cells are not finished tiles).
  `make antenna` runs Magic's antenna check on the whole macro in CI, and `signoff/pending`
  keeps a `tool:` row for it.
- Mismatch runs only in `signoff/kasadcdriver.toml`, on the rows that ask for samples. The
  configurations of the drawn cells run their rows without mismatch.
- The rows of `signoff/kasadcdriver.toml` run on the two blocks' own extractions, which cannot
  see the top cell's cover, ring and wiring. The loop benches add what the macro adds to the
  core's internal nodes from `benches/cover.spice`, which `benches/cover_caps.py` writes from
  the core's and the macro's extractions, and `make test` fails when the file no longer matches
  them. The ports' share is left out; the benches' own sources and 2 pF loads stand there. In
  runs on the schematic (`make schematic`) the nodes that the schematic names
  alike (sense, cmc, o1p, o1n, sp, sn) take their share as well, at most 6.2 fF each, and the
  other capacitors hang on nodes of their own. The detector shelf is also run on the whole
  macro (`det_shelf_macro`), and the step settling too; the loops cannot be broken there,
  because the macro joins aop to outp and aon to outn.
- `make integration` lists OpenROAD's warnings, and fails on any error or failed check. In
  the run that the results name it gave these: `ODB-0220` (Magic's LEF has a
  NOWIREEXTENSIONATPIN statement, obsolete since LEF 5.6 and ignored), `ORD-2011` (the macro
  has no Liberty cell, as an analog macro without timing arcs), `GRT-0300` (with no timing data
  the global router takes no net as critical) and `DRT-0349` ten times (the kit's technology
  LEF has LEF58_ENCLOSURE rules without a cut class, which the detailed router skips). The
  router's DRC count covers the signal routing, not a full DRC of the chip's power grid.
- `inl_mv` is taken as printed (`as_printed`), because at typical the deviation from the
  best-fit line is a few uV, which signoff would otherwise read as a figure missing its unit's
  prefix. Such a small figure is real, because the resistors have no voltage coefficient in the
  kit's models.
- The figures of the `model` command bench (`thd_db`, `bw_err_pct`) are judged as the command
  prints them, because signoff cannot see whether a command's figure comes from a simulation.
  The command runs its transistor decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the
  same corner, fits the model to them, runs the model, and exits non-zero when any simulation
  or fit fails.

These runs are kept outside CI, and their results are recorded in `doc/`:

| target | runs | record |
|---|---|---|
| `make oneoff` | the one-off runs of the design review, the gain switches' resistance among them | `doc/design_review.rst` |
| `make crossings` | eight corners beyond the locked four, at both gains, on the extracted blocks | `doc/corner_crossings.md` |
| `make mismatch` | 200 mismatch samples of `dc` and `det` at tt and ss_cold | `doc/mismatch.md` |
| `make schematic` | every bench on the schematic at the locked corners | `doc/extracted.md` |
| `make plots` | the datasheet's plots from the CI run's output folder | `doc/datasheet.md` |

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, plus `fda_core` (the drawn core), the top level and its Verilog view |
| `layout/` | the Magic script that draws the whole macro, and the scripts for its LEF, its antenna check and the integration run in OpenROAD |
| `benches/` | ngspice testbenches, one per bench of the configurations, the model bench and its decks, the one-off runs, and `cover.spice` with its generator |
| `model/` | the Verilog-A model |
| `measure/` | Python measurements that the benches call (best-fit linearity, settling time, THD, bandwidth, the model's fits) |
| `signoff/` | the locked limits, the four configurations and the list of open items |
| `tests/` | tests of the measurements, their inputs and the planted faults |
| `doc/` | datasheet and its plots, the layout plot, design review table, design failures, corner crossings, mismatch, schematic against extracted, and the scripts for the results table, the LEF's pin table and the fill |
