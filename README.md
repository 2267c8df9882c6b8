# kasadcdriver

kasadcdriver is a fully differential ADC driver for the SKY130 microcontroller, delivered as a
hard macro. It amplifies a differential input by 4 with res_high_po feedback, drives 2.0 Vpp
differential into 2 pF per side, and holds its output common mode at the 0.9 V reference on
`vocm`. The common mode is sensed by two matched res_high_po resistors with cap_mim_m3_1
capacitors across them, so the detector costs no headroom and its reading does not move with
the differential swing. A power-down pin turns every branch off, the incoming bias current
included. It runs from 1.71 V to 1.89 V and from -40 C to 85 C.

## Block diagram

```
              fb_network            fc_stage1             cs_stage2
 inp ──Rin──┬── sp ──────────────► NMOS-input ──o1p──► NMOS CS, Cc + Rz ──aop ─ outp ──┬── 2 pF
 inn ──Rin──┼── sn ──────────────► folded      ──o1n──► NMOS CS, Cc + Rz ──aon ─ outn ──┼── 2 pF
            └── Rf from outn, outp  cascode                                             │
                                     ▲ cmc                                              │
                    vocm ──► cm_erramp (5T, lag network) ◄── sense ── cm_detector (R ∥ C)┘

 ibias ──► bias_pd ──► vbn vcn vbp vcp to every block        pd ──► bias_pd ──► pdo, pdbo
```

The input drives the summing nodes through Rin = 10 kOhm, and Rf = 40 kOhm feeds each output
back to the opposite summing node, so vod = outp - outn = 4 (inp - inn). The first stage is a
folded cascode with an nfet_01v8_lvt input pair, and the second is a class-A NMOS
common-source pair with PMOS loads and Miller compensation. The error amplifier drives a
degenerated share of the first stage's PMOS top sources. A series resistor and capacitor from
cmc to vdd flatten its gain above about 1.7 MHz, so the common-mode loop crosses on the Miller
integrator alone, near the differential loop.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, 0.9 V common mode |
| outp, outn | output | differential output, 0.9 V common mode, 2 pF per side |
| vocm | input | output common-mode reference, 0.9 V |
| ibias | input | 10 uA bias current into the macro |
| pd | input | power-down, high active, 1.8 V CMOS |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Results

The table comes from the CI run (`bash .ci/run` in a fresh clone, empty HOME) of commit 831f597
on 2026-12-25, printed from its output folder by `doc/results_table.py`. That run made
`signoff run` on both configurations, with every bench of `signoff/kasadcdriver.toml` at the
four locked corners (tt, ss_cold, ss_hot, ff_hot) and 20 fixed-seed mismatch samples where the
rows ask for them, and took 271 s on 8 cores. The transistor figures come from the extracted
layout of `fda_core` (capacitance only) with `bias_pd` from its schematic, and the model's rows
from the Verilog-A model fitted to that netlist at each corner. signoff reports the rows as "met
on the schematic" because `bias_pd` has no layout. `doc/datasheet.md` carries the same table,
with the figures the benches print beside their rows.

| row | what | limit | typical (tt) | worst | at | unit |
|---|---|---|---|---|---|---|
| function_tt | Function at typical: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.009292 | 0.0092918 | tt | % |
| function | Function at every corner: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.009292 | 0.012818 | ff_hot | % |
| linearity | DC transfer over +-1.0 V differential output, worst \|deviation\| from the best-fit line | at most 2 | 0.00384 | 0.0053707 | ff_hot | mV |
| cm_error | Worst \|output common mode - 0.9 V\| over the DC sweep, corners and mismatch | at most 20 | 2.132 (median of 20 samples) | 5.4264 | ff_hot sample 12 | mV |
| gain_error | Closed-loop gain error against 4 at the macro pins, untrimmed | no limit | 0.01828 | 0.018279 | tt | % |
| step_settle | 1 V differential output step settles within 1 mV | at most 500 | 78.28 | 98.463 | ss_hot | ns |
| wake_settle | From power-down release, 0.25 V differential input: output within 1 mV of final | at most 2 | 0.6365 | 0.83018 | ss_cold | us |
| startup | \|Output common mode - 0.9 V\| after a supply ramp from 0 V with pd low | at most 20 | 0.8126 | 1.1961 | ss_cold | mV |
| pd_current | Power-down supply current at 85 C, bias branch included | at most 200 | 6.757 (temp=85) | 44.937 | ff_hot temp=85 | nA |
| supply_current | Supply current, bias branch included | at most 600 | 445.4 | 445.37 | tt | uA |
| pm_dm | Differential loop phase margin, common-mode loop closed | at least 55 | 78.28 | 77.787 | ff_hot | deg |
| pm_cm | Common-mode loop phase margin, differential loop closed | at least 55 | 67.7 | 65.407 | ff_hot | deg |
| det_shelf | Detector common-mode transfer shelf, in place, error-amplifier input and wiring as load | at least -0.5 | -0.1839 | -0.19211 | ff_hot | dB |
| det_mismatch | Worst \|detector sensing error\| at +-1.0 V differential output, resistor mismatch | at most 3 | 0.3121 (median of 20 samples) | 1.0894 | tt sample 19 | mV |
| det_load | Detector differential load on the outputs, R1 + R2, under mismatch | no limit | 898.3 to 903.2 (3sigma of 20 samples) | 898.28 | tt, 3sigma of 20 samples | kOhm |
| thd | THD at 10 kHz, 2.0 Vpp differential output (model) | at most -70 | -112.8 | -109.87 | ff_hot | dB |
| model_bw | Model against transistors: closed-loop -3 dB bandwidth error | at most 10 | 0.1024 | 0.10238 | tt | % |
| noise | Integrated output noise, 1 kHz to 1 MHz, from .noise | at most 220 | 133 | 152.27 | ss_hot | uV |
| thd_stretch | THD at 10 kHz, 2.0 Vpp differential output (model), stretch | at most -76 | -112.8 | -109.87 | ff_hot | dB |
| linearity_ff_hot_low_supply | DC transfer over +-1.0 V differential output at ff, 85 C, 1.71 V, resistors and capacitors low | at most 2 | not run at tt | 0.0071876 | ff_hot vdd=1.71 | mV |

The last row is the project's own. It holds the crossing of fast, hot and low supply with low
resistors, where the PMOS loads have their least headroom. Both configurations ended in
SIGNOFF PASS, and `signoff/pending` is empty. The drawn core is DRC clean, its LVS matches 63
devices and 15 ports, and its differential loop keeps 77.8 to 78.9 deg of phase margin at tt,
ss_cold and ff_hot. All three planted faults were caught. `doc/extracted.md` sets every row's
schematic and extracted figures side by side.

## Layout

`fda_core` (amplifier, detector and feedback resistors) and `bias_pd` are drawn by one Magic
script, `layout/kasadcdriver.tcl`, from the kit's device generators. `make gds` runs it in an
empty `build/gds/` and writes `build/gds/fda_core.gds` and `build/gds/bias_pd.gds`. The core
measures 266 um x 131 um and the bias block 50 um x 17 um. The macro's configuration still
simulates `bias_pd` from its schematic.

The signal path runs left to right along the bottom row: the feedback array, stage 1 and
stage 2, with stage 1 and stage 2 turned upside down so that each pair of wires between them
runs straight and sp, sn, o1p and o1n stay a few um long. The error amplifier sits above stage
1, with cmc dropping straight into it, and the detector lies beside the error amplifier, so
sense is a single 6 um wire. The bias pins, pdb and vocm leave at the bottom edge, the inputs at
the left, and outp and outn at the bottom right. aop and aon are labelled on stage 2's output
pins, apart from outp and outn, which the level above joins to them.

![fda_core layout](doc/plots/fda_core_layout.png)

The plot is drawn from the GDS by `make layout-png` (`doc/plots/layout.py`).

| block | matching |
|---|---|
| fb_network | Rin and every Rf unit of both sides in one common-centroid array of 1.41 um strips, dummy strips at both ends |
| fc_stage1 | input pair as one ten-finger device, dummy AA BBBB AA dummy; halves mirrored about the centre line |
| cs_stage2 | halves mirrored; the two Miller MIMs side by side, bottom plates on aop and aon |
| cm_detector | R1 and R2 strips interdigitated, dummy strips at both ends; the two MIMs side by side, top plates on sense |
| cm_erramp | input pair A B B A and PMOS mirror A B B A, each with end dummies; lag MIMs in a 2 x 2 block |

Between the blocks, no supply or output wire crosses sense, sp, sn, o1p, o1n or cmc. Two bias
lines do: vbn crosses the sense wire and pdb crosses cmc, each on another metal and both quiet
nodes. Inside the blocks, cmc passes over stage 1's vdd rail and the error amplifier's vdd
jumper, and vip and vin over stage 1's vss tap strip.

`bias_pd` is a strip meant to sit under the core. Its NMOS devices stand on the vss rail along
the bottom edge and its PMOS devices hang from the vdd rail along the top edge, and both rails
run the full width so that a supply ring can take them at either side. Between the two rows
lies a channel of one metal2 track per net. The small switches lie on their side so that every
terminal reaches the channel on a straight metal1 column, and each pd inverter's input and
output are single columns from the NMOS up to the PMOS. The bias lines and pdo and pdbo leave
upwards on metal3, ibias and pd downwards. The switches sit beside the lines they cut or pull:
XMSW and the vbn clamp left of the NMOS mirror, XMSB and XMSC under the PMOS mirror, the vbp and
vcp pull-ups beside it, and the vcn clamp beside the weak diode XMNN.

| bias_pd | matching |
|---|---|
| NMOS mirror | XMDN (A), XMNB (B) and XMNC (C) as one 14-finger device, dummy AA BB CC CC BB AA dummy, in a p-tap ring |
| PMOS mirror | XMPB (A) and XMPN (B) as one 10-finger device, dummy AA BBBB AA dummy, in an n-tap ring |

Each pair of fingers shares its drain stripe, and every source stripe has its own metal2 strap
into the rail, so that no finger's source sits behind more li than another's. The dummies'
gates are tied to the rail as well, so LVS drops them.

## Behavioural model

`model/kasadcdriver.va` is a Verilog-A model of the macro at its pins, compiled with OpenVAF by
`make model`. It holds the input and feedback resistors, the open-loop gain with three poles and
a zero, the gain's variation over the output swing, the output limit, the common-mode loop, the
supply current and the power-down state. The command bench `model` (`benches/model.py`) fits
every parameter at each corner from transistor runs on the extracted core, then runs the model
for the `thd` and `model_bw` rows. It also runs the same 10 kHz sine on the transistors, and in
the CI run of 831f597 the two read -112.8 dB (model) and -111.3 dB (transistors) at tt. The
fitting, THD and bandwidth code is in `measure/` and uses numpy and scipy. `doc/datasheet.md` gives the model's equations, where each parameter
comes from, and what the model leaves out.

The macro has no logic, because pd is decoded by two transistor inverters in `bias_pd`, so
there is no RTL, logic testbench, OpenROAD flow or logic fault.

## Planted faults

Each fault is a patch that a test applies to a copy of the project. Its first lines say that it
is a deliberate test bug.

| patch | slip | configuration | caught by |
|---|---|---|---|
| `tests/faults/erramp_inputs_swapped.patch` | the error amplifier's inputs swapped, in the schematic and the layout script | `signoff/kasadcdriver.toml` | `spec:function_tt` |
| `tests/faults/detector_mim_reversed.patch` | one detector MIM turned over in the layout script | `signoff/fda_core.toml` | `lvs` |
| `tests/faults/output_drivers_narrow.patch` | the output drivers at a tenth of their width, in the schematic and the layout script | `signoff/kasadcdriver.toml` | `spec:thd` |

## Tools

The project needs the `signoff` sign-off command, which judges every row against the locked
limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. The benches also need ngspice, the
layout needs Magic, the model needs OpenVAF, the integration check needs Yosys and OpenROAD,
all need the SKY130 PDK under `$PDK_ROOT` (sky130A), and the measurements need Python 3 with
the packages in `requirements.txt`. The pins there are the newest releases that install on
the machine's Python 3.11 (scipy 1.18 needs Python 3.12). The layout plots use the klayout
module of `$PYTHON_EXE`. CI installs `make` and `patch` from Debian (signoff applies each
planted fault with `patch`) and the Python packages with pip.

```
make              # the main job: GDS, LEF, the OpenROAD read, the model, then func, dc and step at typical
make gds          # the drawn cells, build/gds/{fda_core,bias_pd,kasadcdriver}.gds
make lef          # the macro's LEF, build/lef/kasadcdriver.lef
make integration  # the macro in a digital flow: Yosys and OpenROAD read the views and place it
make antenna      # Magic's antenna check on the whole macro
make model        # the Verilog-A model, build/model/kasadcdriver.osdi
make test         # CI: measurement tests, the views, the antenna check, the model, signoff run on every configuration, open items
```

| configuration | checks |
|---|---|
| `signoff/kasadcdriver.toml` | every row of the specification and the project's own, on the extracted `fda_core` and `bias_pd` |
| `signoff/kasadcdriver_top.toml` | the whole drawn macro: DRC, LVS, extraction, its LEF, and the step settling at tt, ss_cold and ff_hot |
| `signoff/fda_core.toml` | the drawn core: DRC, LVS, extraction and the differential loop's phase margin at tt, ss_cold and ff_hot |
| `signoff/bias_pd.toml` | the drawn bias block: DRC, LVS, extraction and its power-down current at 85 C |

Some checks are left out or taken differently, and each is written down here:

- signoff's DRC runs no antenna rules and no density rules (the cells are not finished tiles).
  `make antenna` runs Magic's antenna check on the whole macro in CI, and `signoff/pending`
  keeps a `tool:` row for it.
- Mismatch runs only in `signoff/kasadcdriver.toml`, on the rows that ask for samples. The
  configurations of the drawn cells run their rows without mismatch.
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
| `make oneoff` | the one-off runs of the design review | `doc/design_review.rst` |
| `make crossings` | eight corners beyond the locked four, on the schematic | `doc/corner_crossings.md` |
| `make mismatch` | 200 mismatch samples of `dc` and `det` at tt and ss_cold | `doc/mismatch.md` |
| `make schematic` | every bench on the schematic at the locked corners | `doc/extracted.md` |
| `make plots` | the datasheet's plots from the CI run's output folder | `doc/datasheet.md` |

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, plus `fda_core` (the drawn cell) and the top level |
| `layout/` | the Magic script that draws `fda_core` |
| `benches/` | ngspice testbenches, one per bench of `signoff/kasadcdriver.toml`, the model bench and its decks, and the one-off runs |
| `model/` | the Verilog-A model |
| `measure/` | Python measurements that the benches call (best-fit linearity, settling time, THD, bandwidth, the model's fits) |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `tests/` | tests of the measurements, their inputs and the planted faults |
| `doc/` | datasheet and its plots, design review table, design failures, corner crossings, mismatch, schematic against extracted |
