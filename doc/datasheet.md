# kasadcdriver datasheet

kasadcdriver is a fully differential ADC driver, a hard macro for the SKY130 microcontroller.
It amplifies a differential input by 4 with res_high_po feedback resistors and drives 2.0 Vpp
differential into the ADC's sampling capacitance, 2 pF per side. The output common mode is held
at the voltage on `vocm` by a resistive-capacitive detector and an error amplifier, so the
detector costs no headroom and its reading does not move with the swing. A power-down pin turns
every branch off, the incoming bias current included.

The amplifier is a two-stage Miller-compensated design: an NMOS-input folded cascode followed
by a class-A NMOS common-source stage with PMOS current-source loads. The feedback network sets
vod = outp - outn = 4 (inp - inn) with Rin = 10 kOhm and Rf = 40 kOhm, drawn as one common-centroid
array of 10 kOhm units, so the gain holds across process and temperature.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, 0.9 V common mode, 10 kOhm per side into the summing nodes |
| outp, outn | output | differential output, common mode at `vocm` |
| vocm | input | output common-mode reference, 0.9 V, a MOS gate |
| ibias | input | 10 uA bias current, sourced into the pin |
| pd | input | power-down, high active, 1.8 V CMOS |
| vdd | supply | 1.71 V to 1.89 V |
| vss | supply | ground, the substrate |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 V to 1.89 V |
| temperature | -40 C to 85 C |
| bias current into ibias | 10 uA, from a PMOS mirror on vdd |
| vocm | 0.9 V |
| input common mode | 0.9 V |
| input source resistance | 50 Ohm per side |
| load | 2 pF per side |
| differential output swing | 2.0 Vpp (vod from -1.0 V to +1.0 V) |

## Electrical characteristics

The figures below come from the CI run of commit de6525d (`bash .ci/run` in a fresh clone with
an empty HOME and Debian's Python 3.13 first on PATH, 2026-12-25), which ran every bench of `signoff/kasadcdriver.toml` at the four
locked corners and ended in SIGNOFF PASS on every configuration. The corners are tt (1.8 V,
27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high), ss_hot (1.71 V, 85 C, high) and
ff_hot (1.89 V, 85 C, low). Typical is the tt figure, and worst is the worst over the corners
and the 20 fixed-seed mismatch samples where a row draws them. The transistor figures come
from the extracted layouts of `fda_core` and `bias_pd` (capacitance only), with what the top
cell adds to the core's nodes (its metal5 cover above all) in the loop benches. The model's
rows come from the behavioural model, fitted at each corner to that same netlist. The tables
are printed by `doc/results_table.py` from the run's output folder, and the README carries the
first of them.

| row | what | limit | typical (tt) | worst | at | unit |
|---|---|---|---|---|---|---|
| function_tt | Function at typical: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.009252 | 0.0092523 | tt | % |
| function | Function at every corner: settled \|vod - 4 vid\| over 2 V full scale | at most 1 | 0.009252 | 0.012786 | ff_hot | % |
| linearity | DC transfer over +-1.0 V differential output, worst \|deviation\| from the best-fit line | at most 2 | 0.003827 | 0.005379 | ff_hot | mV |
| cm_error | Worst \|output common mode - 0.9 V\| over the DC sweep, corners and mismatch | at most 20 | 1.75 (median of 20 samples) | 6.6907 | ss_cold sample 13 | mV |
| gain_error | Closed-loop gain error against 4 at the macro pins, untrimmed | no limit | 0.01821 | 0.018212 | tt | % |
| step_settle | 1 V differential output step settles within 1 mV | at most 500 | 74.47 | 90.672 | ss_hot | ns |
| wake_settle | From power-down release, 0.25 V differential input: output within 1 mV of final | at most 2 | 0.677 | 0.83265 | ss_cold | us |
| startup | \|Output common mode - 0.9 V\| after a supply ramp from 0 V with pd low | at most 20 | 0.8659 | 1.762 | ss_cold | mV |
| pd_current | Power-down supply current at 85 C, bias branch included | at most 200 | 6.756 (temp=85) | 44.939 | ff_hot temp=85 | nA |
| supply_current | Supply current, bias branch included | at most 600 | 457.2 | 457.2 | tt | uA |
| pm_dm | Differential loop phase margin, common-mode loop closed | at least 55 | 76.72 | 76.394 | ff_hot | deg |
| pm_cm | Common-mode loop phase margin, differential loop closed | at least 55 | 71.24 | 67.375 | ff_hot | deg |
| det_shelf | Detector common-mode transfer shelf, in place, error-amplifier input and wiring as load | at least -0.5 | -0.218 | -0.2285 | ff_hot | dB |
| det_mismatch | Worst \|detector sensing error\| at +-1.0 V differential output, resistor mismatch | at most 3 | 0.2593 (median of 20 samples) | 2.29 | tt sample 7 | mV |
| det_load | Detector differential load on the outputs, R1 + R2, under mismatch | no limit | 909.3 to 916 (3sigma of 20 samples) | 909.28 | tt, 3sigma of 20 samples | kOhm |
| thd | THD at 10 kHz, 2.0 Vpp differential output (model) | at most -70 | -112.8 | -109.86 | ff_hot | dB |
| model_bw | Model against transistors: closed-loop -3 dB bandwidth error | at most 10 | 0.2335 | 0.26833 | ss_hot | % |
| noise | Integrated output noise, 1 kHz to 1 MHz, from .noise | at most 220 | 132.4 | 150.45 | ss_hot | uV |
| thd_stretch | THD at 10 kHz, 2.0 Vpp differential output (model), stretch | at most -76 | -112.8 | -109.86 | ff_hot | dB |
| linearity_ff_hot_low_supply | DC transfer over +-1.0 V differential output at ff, 85 C, 1.71 V, resistors and capacitors low | at most 2 | not run at tt | 0.0071752 | ff_hot vdd=1.71 | mV |

Gain error is untrimmed and is the closed-loop gain at the pins against 4, 50 Ohm sources
included. The power-down current is taken at 85 C at every corner. det_load is the detector's
differential load on the outputs, given as its 3-sigma bounds over the mismatch samples.

The benches print these figures beside their rows:

| figure | typical (tt) | least | greatest | unit | bench |
|---|---|---|---|---|---|
| THD at 10 kHz, 2.0 Vpp differential, transistors | -111.4 | -113.5 | -108.4 | dB | model |
| closed-loop -3 dB bandwidth, transistors | 16.75 | 13.41 | 17.59 | MHz | model |
| closed-loop -3 dB bandwidth, model | 16.79 | 13.44 | 17.63 | MHz | model |
| differential loop gain at 10 kHz | 62 | 60.29 | 62.53 | dB | model |
| differential output limit (DC sweep) | 1.774 | 1.603 | 1.784 | V | model |
| differential loop gain at 1 kHz | 74.85 | 72.49 | 76.93 | dB | dm_loop |
| differential loop crossover | 12.68 | 10.34 | 13.36 | MHz | dm_loop |
| common-mode loop crossover | 11.36 | 9.241 | 13.12 | MHz | cm_loop |

## Typical curves

Each plot is drawn by `doc/plots/datasheet.py` from the output folder of the same CI run, at tt
(1.8 V, 27 C), and the caption of each names its run. The transistor curves come from the
extracted `fda_core` and `bias_pd`, and the spectrum from the behavioural model fitted at that
corner. The loop plot's common-mode curve comes from the Tian probes driven in phase at the
outputs; it crosses 0 dB near 11 MHz, just below the differential loop's crossover near 13 MHz.

![Differential and common-mode loop gain and phase](plots/ds_loops.png)

![1 V differential output step](plots/ds_step.png)

![Wake-up from power-down](plots/ds_wake.png)

![DC transfer and deviation from the best-fit line](plots/ds_dc.png)

![Differential output noise density](plots/ds_noise.png)

![Model output spectrum at 10 kHz, 2.0 Vpp differential](plots/ds_model_spectrum.png)

## Connecting the macro

**ibias.** Source 10 uA into the pin from a PMOS mirror on the same vdd. The pin is the gate and
drain of an NMOS diode behind a series switch and sits near 0.63 V at typical (model bench, same
CI run, extracted blocks), so the mirror needs that much compliance. In power-down the switch
opens, the pin draws no current and the mirror's output rises toward vdd. Every bias inside the
macro scales with this current, so its accuracy sets the supply current and the bandwidth.

**vocm.** Drive it from a quiet 0.9 V reference. It is the gate of one transistor of the error
amplifier's input pair and draws no DC current. The output common mode follows vocm with unity
gain up to a few MHz, so noise on vocm appears on both outputs alike and cancels in the
differential signal.

**pd.** Drive it from a 1.8 V CMOS output and never leave it floating. High powers the macro
down. Two inverters inside the macro make the internal switch drives, so the pin is one small
gate.

**Inputs.** The source sees 10 kOhm per side to the summing nodes, which sit at the input
common mode. An input common mode other than vocm drives a common-mode current of
(vicm - vocm) / 50 kOhm through each Rin and Rf pair, and moves the summing nodes by a fifth of
the difference, so keep the input common mode near 0.9 V.

## Power-down and wake-up

With pd high the bias switch opens the ibias input, the bias lines are clamped off, the input
pair's tail and the output stage's driver gates are pulled to vss, and the output stage's load
gates are pulled to vdd. Every branch is then off, and the supply current falls to the leakage
given in the table.

The outputs are then high impedance. Each is pulled toward the opposite input through Rf and Rin
(outp toward inn, 50 kOhm with the source), and the two are joined through the detector's R1 +
R2. At typical the model bench's power-down run in the same CI run reads that detector load as
913 kOhm (extracted blocks), so to a differential input each output looks like 45.1 kOhm
(50 kOhm in parallel with half the detector load), and a differential input vid leaves
vod = -0.9 vid on the outputs. The wake-up plot shows this before the release, -0.22 V for a
0.25 V input. An ADC that samples while the driver is powered down therefore sees an inverted,
divided copy of the input, not a driven signal.

When pd falls, the bias current returns, the mirrors and the error amplifier come up, the
common-mode loop brings both outputs to vocm, and the differential loop settles. The wake row
measures the whole sequence, from the pd edge to the output within 1 mV of its final value with
a 0.25 V differential input applied. Allow the worst figure of that row before sampling.

## Behavioural model

`model/kasadcdriver.va` is a Verilog-A model of the macro at its pins, compiled with OpenVAF
(`make model`, into `build/model/kasadcdriver.osdi`) for ngspice. It holds:

- the input and feedback resistors, drawn as in the macro, and the detector's R1 + R2 between
  the outputs;
- the open-loop gain A(s) = a0 (1 + s tz) / ((1 + s t1)(1 + s t2)(1 + s t3)), acting on the
  summing-node difference less an offset vos;
- the gain's variation over the swing, which at DC reads a0 (vd - vos) = v + k2 v^2 + k3 v^3 +
  k4 v^4 + k5 v^5 within the fitted span vfit and continues straight beyond it, and a soft
  output limit at vlim. The bend is subtracted ahead of the dominant pole, because the output
  stage sits inside its own Miller loop and stays linear well above 10 kHz;
- the common-mode loop as its closed-loop response from vocm to the output common mode,
  kcm (1 + s tcz) / (1 + s tcp) / (1 + s tc0 / qcm + (s tc0)^2) / (1 + s tc3), plus an offset;
- the supply current in operation and in power-down, and the ibias pin as a resistance to a
  fixed voltage;
- power-down through a smooth function of pd against half the supply, because OpenVAF has no
  `transition`.

The model bench (`benches/model.py`, the command bench `model` of `signoff/kasadcdriver.toml`)
fits every parameter at each corner from transistor runs on the configured netlist, which is
the extracted core:

| parameters | transistor run |
|---|---|
| rin | closed-loop AC at 10 Hz: input current against the drop across Rin |
| rf | closed-loop gain and loop gain at 10 Hz |
| rdet | power-down output impedance at 10 Hz, less the feedback path |
| a0, t1, t2, t3, tz | differential loop gain from Tian probes at the outputs, 10 Hz to 300 MHz, over the model's own feedback factor |
| vos, k2 to k5, vfit, vlim | closed-loop DC sweep to +-0.6 V input: summing-node voltage against output |
| kcm, tcz, tcp, tc0, qcm, tc3, vcm0 | closed-loop AC from vocm to the output common mode, 10 Hz to 50 MHz |
| idd, ipd | supply transient, pd asserted then released |
| vbias, rbias | ibias pin voltage and small-signal resistance at 10 uA |

The bench then runs the model. It measures the closed-loop -3 dB bandwidth against the
transistors' own, and the THD of a 10 kHz sine at 1.0 V peak differential, over five whole
periods after two periods of settling, 2000 points a period, with harmonics 2 to 9. The THD is
taken only where it stands at least 20 dB above the spectrum's numerical floor and moves by
less than 0.5 dB when the time step is doubled. The same sine is then run on the transistors,
and their THD is printed beside the model's, although no row judges it. The parameters of each
run are written to `model_parameters.spice` in its run folder, and the model's spectrum to
`model_spectrum.txt`.

The model is fitted with 2 pF and 50 Ohm at the pins, so it does not follow another load or
source. It has no noise, mismatch, slew limit or wake-up delay, and its output stays at the
model's output limit rather than at the rails.

## Physical data

The size and the pins come from the macro's LEF, `build/lef/kasadcdriver.lef`, printed by
`python3 doc/lef_pins.py build/lef/kasadcdriver.lef` after `make lef` on the commit of the CI
run named above. `make lef` writes the signal pins with Magic's `lef write -hide`, and the
supply pins and the obstructions from the abstract that the layout script keeps of its ring.

| parameter | value |
|---|---|
| size | 212.2 um x 188.78 um (40,059 um2), from the LEF that `make lef` writes |
| layers used | up to metal5: MIM capacitors on metal3, the supply ring on metal4 and metal5 |
| supply ring | vdd outside, vss inside, 3 um wide with a 1.6 um gap, sides on metal4, top and bottom on metal5 |
| obstructions | one rectangle per layer, n-well to metal5, over the inside of the vss ring (7.6 um in from each edge) |
| metal5 cover | a vss shield over the inside, 1.6 um clear of the vss ring's bands, open over the detector |

| pin | direction | side | metal | width on the edge (um) |
|---|---|---|---|---|
| inp | input | left | met3 | 1.00 |
| inn | input | left | met3 | 1.00 |
| outp | output | right | met3 | 1.00 |
| outn | output | right | met3 | 1.00 |
| vocm | input | bottom | met2 | 1.00 |
| ibias | input | bottom | met2 | 1.00 |
| pd | input | bottom | met2 | 1.00 |
| vdd | power | ring | met4, met5 | |
| vss | ground | ring | met4, met5 | |

Each signal pin runs from the cell's edge to the inside of the ring, 7.6 um, on the layer
whose preferred direction leaves that edge, and is centred on a routing track of the kit's
standard-cell technology LEF (metal3 at 0.34 um plus a multiple of 0.68 um from the bottom
edge, metal2 at 0.23 um plus a multiple of 0.46 um from the left edge). inp and inn, and outp
and outn, are mirror images about the core's centre line. The supply pins are the whole ring:
vdd is the outer ring's metal4 sides and metal5 top and bottom, vss the inner ring's, so a
chip's power grid of metal4 and metal5 straps lands on the ring anywhere along it. A few short
supply shapes between the ring and its inside (the core's straps up to the top bands, the bias
block's rails out to the sides) belong to the pins too. Nothing of the macro is left open to a
chip's router inside the ring, on any layer, the window of the cover over the detector
included. `cells/kasadcdriver.v` is the Verilog view, a module with the same pins and nothing
inside, vdd and vss as inout.

![kasadcdriver layout](plots/kasadcdriver_layout.png)

The plot is drawn from `build/gds/kasadcdriver.gds` by `doc/plots/layout.py` (`make
layout-png`), each layer in its own colour; metal5 is drawn as outlines only, so that the core
shows through the cover.
