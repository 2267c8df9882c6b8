# kasadcdriver datasheet

kasadcdriver is a fully differential ADC driver, a hard macro for the SKY130 microcontroller.
It amplifies a differential input by 4 with res_high_po feedback resistors, or by 1 with
`gain1` high, and drives 2.0 Vpp differential into the ADC's sampling capacitance, 2 pF per
side. At gain 1 it passes a full-scale 2 Vpp differential input to the ADC with its common mode
moved to `vocm`. The output common mode is held
at the voltage on `vocm` by a resistive-capacitive detector and an error amplifier, so the
detector costs no headroom and its reading does not move with the swing. A power-down pin turns
every branch off, the incoming bias current included.

The amplifier is a two-stage Miller-compensated design: an NMOS-input folded cascode followed
by a class-A NMOS common-source stage with PMOS current-source loads. Each side's feedback is one
string of ten 5 kOhm units from its input to the opposite output, all twenty drawn in one
common-centroid array, so the gain holds across process and temperature. The amplifier input
takes the tap 10 kOhm from the input (Rin = 10 kOhm, Rf = 40 kOhm, vod = outp - outn =
4 (inp - inn)) or, with gain1 high, the tap halfway along (25 kOhm and 25 kOhm, vod = inp -
inn). The tap switches are lvt transmission gates in series with the input gates, so they carry
no signal current.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, 0.9 V common mode, 10 kOhm (gain 4) or 25 kOhm (gain 1) per side into the summing nodes, 50 kOhm to the opposite output |
| outp, outn | output | differential output, common mode at `vocm` |
| vocm | input | output common-mode reference, 0.9 V, a MOS gate |
| ibias | input | 10 uA bias current, sourced into the pin |
| pd | input | power-down, high active, 1.8 V CMOS |
| gain1 | input | gain select, high for gain 1, low for gain 4, 1.8 V CMOS |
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
| differential input | 0.5 Vpp at gain 4, 2.0 Vpp at gain 1 |

## Electrical characteristics

The figures below come from the CI run of commit 5a7c8ea (`bash .ci/run` in a fresh clone with
an empty HOME and Debian's Python 3.13 first on PATH, 2026-12-26), which ran every bench of
`signoff/kasadcdriver.toml` at the four locked corners and ended in SIGNOFF PASS on every
configuration. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and
capacitors high), ss_hot (1.71 V, 85 C, high) and ff_hot (1.89 V, 85 C, low). Typical is the tt
figure, and worst is the worst over the corners and the 20 fixed-seed mismatch samples where a
row draws them. The transistor figures come from the extracted layouts of `fda_core` and
`bias_pd` (capacitance only), with what the top cell adds to the core's nodes (its metal5 cover
above all) in the loop benches. The model's rows come from the behavioural model, fitted at each
corner to that same netlist. The tables are printed by `doc/results_table.py` from the run's
output folder, and the README carries the same tables. The rows at gain 1 are the project's
own, each with the limit of its gain-4 row.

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

Gain error is untrimmed and is the closed-loop gain at the pins against 4, 50 Ohm sources
included. The power-down current is taken at 85 C at every corner. det_load is the detector's
differential load on the outputs, given as its 3-sigma bounds over the mismatch samples. At
gain 1 the benches drive four times the input of gain 4, so that the output moves as it does at
gain 4: the step is 1 V at the output, the wake-up input 1.0 V, and the DC sweep reaches
+-1.12 V at the input.

The benches print these figures beside their rows:

| figure | typical (tt) | least | greatest | unit | bench |
|---|---|---|---|---|---|
| THD at 10 kHz, 2.0 Vpp differential, transistors | -110.7 | -112.7 | -107.5 | dB | model |
| closed-loop -3 dB bandwidth, transistors | 14.73 | 11.73 | 15.18 | MHz | model |
| closed-loop -3 dB bandwidth, model | 15.02 | 12.18 | 15.58 | MHz | model |
| differential loop gain at 10 kHz | 62.06 | 60.36 | 62.59 | dB | model |
| differential output limit (DC sweep) | 1.774 | 1.601 | 1.782 | V | model |
| differential loop gain at 1 kHz | 74.16 | 71.29 | 76.24 | dB | dm_loop |
| differential loop crossover | 13.27 | 10.89 | 14.36 | MHz | dm_loop |
| common-mode loop crossover | 19.37 | 15.78 | 23.88 | MHz | cm_loop |
| differential loop gain at 1 kHz, gain 1 | 82.1 | 79.22 | 84.18 | dB | dm_loop |
| differential loop crossover, gain 1 | 33.12 | 27.97 | 38.08 | MHz | dm_loop |
| common-mode loop crossover, gain 1 | 19.02 | 15.47 | 23.29 | MHz | cm_loop |

## Typical curves

Each plot is drawn by `doc/plots/datasheet.py` from the output folder of the same CI run, at tt
(1.8 V, 27 C), and the caption of each names its run. The transistor curves come from the
extracted `fda_core` and `bias_pd`, and the spectrum from the behavioural model fitted at that
corner. The loop plot shows both loops at both gains. The common-mode curves come from the Tian
probes driven in phase at the outputs and cross 0 dB near 19 MHz at either gain; the
differential loop crosses near 13 MHz at gain 4 and near 33 MHz at gain 1, where its feedback
factor is 1/2 against 1/5. The step, wake-up, DC and noise plots are at gain 4.

![Differential and common-mode loop gain and phase](plots/ds_loops.png)

![1 V differential output step](plots/ds_step.png)

![Wake-up from power-down](plots/ds_wake.png)

![DC transfer and deviation from the best-fit line](plots/ds_dc.png)

![Differential output noise density](plots/ds_noise.png)

![Model output spectrum at 10 kHz, 2.0 Vpp differential](plots/ds_model_spectrum.png)

## Gain setting

gain1 moves each amplifier input from the tap 10 kOhm along its string to the tap 25 kOhm
along it. The taps are switched by transmission gates of nfet_01v8_lvt (8/0.15) and
pfet_01v8_lvt (8/0.35), because at ss, -40 C and 1.71 V each half has only 0.81 V of drive at
0.9 V with body effect. Their resistance, from a one-off run of `benches/oneoff/r19_switch.sp`
on the schematic at 5a7c8ea (1 uA through each closed switch), is 0.34 kOhm at tt, 1.41 kOhm at
ss_cold, 0.83 kOhm at ss_hot and 0.22 kOhm at ff_hot, and 1.37 to 1.65 kOhm over 50 mismatch
samples at ss_cold. An open switch at ff_hot leaks 0.011 nA at full swing in the same run,
because each half's gate is driven to the rail that turns it off, 0.9 V or more beyond its
source. The switches add
only a pole with the input gates and the wiring (sp carries 38.2 fF in the core's extraction),
which the loop benches simulate on the extracted core.

The feedback factor rises from 1/5 to 1/2 at gain 1, and the differential crossover with it,
from 11 to 14 MHz to 28 to 38 MHz over the corners. The nulling resistors in series with the
Miller capacitors are long enough to put the Miller zero in the left half plane near the gain-1
crossover, so that one compensation keeps 67.6 to 72.6 deg at gain 1 and 82.5 to 87.1 deg at
gain 4. The common-mode loop does not see the feedback factor and keeps 77.8 to 94.0 deg at both
gains.

The first stage's split of currents also serves both gains. With both outputs at vss the gain-1
tap sits at 0.45 V, where the input pair carries almost nothing, so the sinks (35 uA) draw more
than the fixed share of the top sources (32 uA) and the outputs rise. At the release from
power-down the controlled share is off until cmc comes down from vdd, and the fixed share alone
then still covers the input pair's 30 uA.

Changing gain1 under a steady input moves the output to its new value within 1 mV in 75 to
99 ns over the corners (`mode_change`), in either direction.

## Connecting the macro

**ibias.** Source 10 uA into the pin from a PMOS mirror on the same vdd. The pin is the gate and
drain of an NMOS diode behind a series switch. With 10 uA in, the pin sits at 0.715 V at typical
and at 0.887 V at ss_cold, the highest over the four locked corners (the operating point that
the model bench reads, with an ideal 10 uA source, in the CI run of commit eb065ed:
`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-26, on the extracted blocks). The
mirror needs that much compliance: at ss_cold it has 0.82 V of the 1.71 V supply left for its
own drop. In power-down the switch opens, the pin draws no current and the mirror's output rises
toward vdd. Every bias inside the macro scales with this current, so its accuracy sets the
supply current and the bandwidth.

**vocm.** Drive it from a quiet 0.9 V reference. It is the gate of one transistor of the error
amplifier's input pair and draws no DC current. The output common mode follows vocm with unity
gain up to a few MHz, so noise on vocm appears on both outputs alike and cancels in the
differential signal.

**pd.** Drive it from a 1.8 V CMOS output and never leave it floating. High powers the macro
down. Two inverters inside the macro make the internal switch drives, so the pin is one small
gate.

**gain1.** Drive it from a 1.8 V CMOS output and never leave it floating. Low selects gain 4 and
high gain 1. Like pd it meets one small inverter gate, and it draws no static current, so it may
change at any time, in power-down too. After a change under a steady input the output is within
1 mV of its new value in the time of the `mode_change` row.

**Inputs.** The source sees 50 kOhm per side to the opposite output, whose selected tap is a
virtual ground 10 kOhm (gain 4) or 25 kOhm (gain 1) from the pin. An input common mode other
than vocm drives a common-mode current of (vicm - vocm) / 50 kOhm through each string, and
moves the summing nodes by a fifth (gain 4) or a half (gain 1) of the difference, so keep the
input common mode near 0.9 V.

## Power-down and wake-up

With pd high the bias switch opens the ibias input, the bias lines are clamped off, the input
pair's tail and the output stage's driver gates are pulled to vss, and the output stage's load
gates are pulled to vdd. Every branch is then off, and the supply current falls to the leakage
given in the table.

The outputs are then high impedance. Each is pulled toward the opposite input through its
feedback string (outp toward inn, 50 kOhm with the source), and the two are joined through the
detector's R1 + R2. The string is the same 50 kOhm whichever tap is selected, so this holds at
both gains, and gain1 may change during power-down without moving the outputs. At typical the model bench's power-down run in the same CI run reads that detector load as
913 kOhm (extracted blocks), so to a differential input each output looks like 45.1 kOhm
(50 kOhm in parallel with half the detector load), and a differential input vid leaves
vod = -0.9 vid on the outputs. The wake-up plot shows this before the release, -0.22 V for a
0.25 V input. At gain 1 the same run reads -0.899 V before the release for its
1.0 V input. An ADC that samples while the driver is powered down therefore sees an inverted,
divided copy of the input, not a driven signal, in either mode.

When pd falls, the bias current returns, the mirrors and the error amplifier come up, the
common-mode loop brings both outputs to vocm, and the differential loop settles. The wake row
measures the whole sequence, from the pd edge to the output within 1 mV of its final value with
a 0.25 V differential input applied (1.0 V in its gain-1 row). Allow the worst figure of that row before sampling.

## Behavioural model

`model/kasadcdriver.va` is a Verilog-A model of the macro at its pins, compiled with OpenVAF
(`make model`, into `build/model/kasadcdriver.osdi`) for ngspice. It holds:

- the input and feedback resistors of the tap that its `gain1` pin selects (read against half
  the supply, as pd is), and the detector's R1 + R2 between the outputs;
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
| rin_gain1, rf_gain1 | half of rin + rf each, the string's midpoint |
| rdet | power-down output impedance at 10 Hz, less the feedback path |
| a0, t1, t2, t3, tz | differential loop gain from Tian probes at the outputs, 10 Hz to 50 MHz (about four times its crossover), over the model's own feedback factor |
| vos, k2 to k5, vfit, vlim | closed-loop DC sweep to +-0.6 V input: summing-node voltage against output |
| kcm, tcz, tcp, tc0, qcm, tc3, vcm0 | closed-loop AC from vocm to the output common mode, 10 Hz to 50 MHz |
| idd, ipd | supply transient, pd asserted then released |
| vbias, rbias | ibias pin at 10 uA: vbias the intercept of the pin's linear law at zero current (the pin voltage at 10 uA less 10 uA times rbias), rbias the pin's small-signal resistance |

The bench then runs the model. It measures the closed-loop -3 dB bandwidth against the
transistors' own, and the THD of a 10 kHz sine at 1.0 V peak differential, over five whole
periods after two periods of settling, 2000 points a period, with harmonics 2 to 9. The THD is
taken only where it stands at least 20 dB above the spectrum's numerical floor and moves by
less than 0.5 dB when the time step is doubled. The same sine is then run on the transistors,
and their THD is printed beside the model's, although no row judges it. The parameters of each
run are written to `model_parameters.spice` in its run folder, and the model's spectrum to
`model_spectrum.txt`.

The model is fitted with 2 pF and 50 Ohm at the pins, so it does not follow another load or
source. Every transistor run that it is fitted to is at gain 4; at gain 1 it keeps the same
open-loop gain with the gain-1 resistors, and no row compares it with the transistors there. It has no noise, mismatch, slew limit or wake-up delay, and its output stays at the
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
| gain1 | input | bottom | met2 | 1.00 |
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
