# Schematic against extracted layout

CI simulates the drawn core from its extracted netlist (Magic, capacitance only), with
`bias_pd` from its schematic. The table sets each row's worst figure over the four locked
corners on the schematic beside the same figure on the extracted core, so that the cost of the
wiring can be read row by row.

The schematic figures come from one `make schematic` run on the cells and benches of commit
b175716 (every bench at tt, ss_cold, ss_hot and ff_hot, 20 mismatch samples where a row asks,
109 s on 8 cores). The schematic no longer carries estimated wire loads inside the core. The
extracted figures come from the CI run of the same commit. The circuit and the layout have not
changed since, and the CI run of 831f597 that the README names gave the same extracted figures.
The model's rows came later. Their schematic figures come from `signoff sim
signoff/kasadcdriver.toml model --corner tt,ss_cold,ss_hot,ff_hot --schematic` on commit 831f597
(the bench that `make schematic` now includes), and their extracted ones from that commit's CI
run.

| Row | Limit | Schematic | Corner | Extracted | Corner |
|---|---|---|---|---|---|
| function_tt | at most 1 % | 0.0066 % | tt | 0.0093 % | tt |
| function | at most 1 % | 0.0109 % | ff_hot | 0.0128 % | ff_hot |
| linearity | at most 2 mV | 0.0045 mV | ff_hot | 0.0054 mV | ff_hot |
| cm_error | at most 20 mV | 7.85 mV | ss_cold, sample 5 | 5.43 mV | ff_hot, sample 12 |
| gain_error (stretch) | no limit | 0.0129 % | tt | 0.0183 % | tt |
| step_settle | at most 500 ns | 95.9 ns | ss_hot | 98.5 ns | ss_hot |
| wake_settle | at most 2 us | 0.803 us | ss_cold | 0.830 us | ss_cold |
| startup | at most 20 mV | 1.96 mV | ss_cold | 1.20 mV | ss_cold |
| pd_current | at most 200 nA at 85 C | 44.6 nA | ff_hot | 44.9 nA | ff_hot |
| supply_current | at most 600 uA | 445.8 uA | tt | 445.4 uA | tt |
| pm_dm | at least 55 deg | 78.8 deg | ff_hot | 77.8 deg | ff_hot |
| pm_cm | at least 55 deg | 67.5 deg | ff_hot | 65.4 deg | ff_hot |
| det_shelf | at least -0.5 dB | -0.160 dB | ff_hot | -0.192 dB | ff_hot |
| det_mismatch | at most 3 mV | 1.23 mV | ss_cold, sample 18 | 1.09 mV | tt, sample 19 |
| det_load (stretch) | no limit | 897.3 kOhm (3 sigma) | tt | 898.3 kOhm (3 sigma) | tt |
| noise (stretch) | at most 220 uV | 150.3 uV | ss_hot | 152.3 uV | ss_hot |
| linearity_ff_hot_low_supply | at most 2 mV | 0.0062 mV | ff, 85 C, 1.71 V | 0.0072 mV | ff, 85 C, 1.71 V |
| thd | at most -70 dB | -111.3 dB | ff_hot | -109.9 dB | ff_hot |
| model_bw | at most 10 % | 0.153 % | ss_cold | 0.102 % | tt |
| thd_stretch (stretch) | at most -76 dB | -111.3 dB | ff_hot | -109.9 dB | ff_hot |

The wiring costs little. Both loops lose 1 to 2 deg of phase margin. Among the extracted
capacitances that bear on them are 55 fF between each output and its Miller capacitor's top-
plate strap, about 4 % on top of the compensation capacitor, and 219 fF from the error
amplifier's lag node to vdd, about 5 % on top of the lag capacitor. The shelf moves from -0.16
dB to -0.19 dB. The sense node carries about 11 fF to ground and to quiet nets beyond the
devices, against about 85 fF of room below the -0.5 dB limit. The gain error grows from 0.013 %
to 0.018 % with the differential loop gain at 1 kHz, which drops from 77.2 dB to 74.8 dB at tt.
The extracted devices carry Magic's junction areas and the generator's finger counts in place
of the schematic's hand-entered areas and nf, which we take to be the main cause. No run has
separated that from the wiring.

The function_tt and supply-current rows are judged at tt alone, so both columns give the
typical figure, although `make schematic` prints them at every corner. The mismatch rows draw
the same seeds in both runs, but the sample that leads changes with the extracted parasitics.
