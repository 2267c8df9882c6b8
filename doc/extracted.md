# Schematic against extracted layout

CI simulates the whole macro's transistors from the extracted netlists of `fda_core` and
`bias_pd` (Magic, capacitance only), and the loop benches add what the top cell adds to the
core's nodes (`benches/cover.spice`). The table sets each row's worst figure over the four
locked corners on the schematic beside the same figure on the extracted blocks, so that the
cost of the layout can be read row by row.

The schematic figures come from one `make schematic` run on the cells and benches of commit
73a98e8 (every bench at tt, ss_cold, ss_hot and ff_hot, 20 mismatch samples where a row asks).
The extracted figures come from the CI run of 281ff15, whose cells, layout and benches are
73a98e8's. In the schematic run the loop benches' cover capacitors fall on the six nodes that
the schematic names as the extraction does (sense, cmc, o1p, o1n, sp and sn, 1.8 fF to 6.2 fF
each); the others hang on nodes of their own and load nothing. The function_tt and
supply-current rows are judged at tt alone, so both columns give the typical figure, although
`make schematic` prints them at every corner. The mismatch rows draw the same seeds in both
runs, but the sample that leads changes with the extracted parasitics.

| Row | Limit | Schematic | Corner | Extracted | Corner |
|---|---|---|---|---|---|
| function_tt | at most 1 % | 0.006561 % | tt | 0.009264 % | tt |
| function | at most 1 % | 0.010887 % | ff_hot | 0.012802 % | ff_hot |
| linearity | at most 2 mV | 0.0045476 mV | ff_hot | 0.0053684 mV | ff_hot |
| cm_error | at most 20 mV | 7.4856 mV | ss_cold sample 6 | 6.9292 mV | ff_hot sample 16 |
| gain_error (stretch) | no limit | 0.012912 % | tt | 0.018212 % | tt |
| step_settle | at most 500 ns | 95.916 ns | ss_hot | 90.832 ns | ss_hot |
| wake_settle | at most 2 us | 0.79887 us | ss_cold | 0.79944 us | ss_cold |
| startup | at most 20 mV | 1.9564 mV | ss_cold | 1.453 mV | ss_cold |
| pd_current | at most 200 nA | 44.633 nA | ff_hot temp=85 | 44.92 nA | ff_hot temp=85 |
| supply_current | at most 600 uA | 445.8 uA | tt | 447.5 uA | tt |
| pm_dm | at least 55 deg | 78.606 deg | ff_hot | 76.41 deg | ff_hot |
| pm_cm | at least 55 deg | 66.251 deg | ff_hot | 60.855 deg | ff_hot |
| det_shelf | at least -0.5 dB | -0.17898 dB | ff_hot | -0.22211 dB | ff_hot |
| det_mismatch | at most 3 mV | 1.5605 mV | ss_cold sample 17 | 1.1465 mV | tt sample 20 |
| det_load (stretch) | no limit | 908.71 kOhm | tt, 3sigma of 20 samples | 909.14 kOhm | tt, 3sigma of 20 samples |
| thd | at most -70 dB | -111.32 dB | ff_hot | -109.87 dB | ff_hot |
| model_bw | at most 10 % | 0.15326 % | ss_cold | 0.26486 % | ss_hot |
| noise (stretch) | at most 220 uV | 150.33 uV | ss_hot | 150.45 uV | ss_hot |
| thd_stretch (stretch) | at most -76 dB | -111.32 dB | ff_hot | -109.87 dB | ff_hot |
| linearity_ff_hot_low_supply | at most 2 mV | 0.006162 mV | ff_hot vdd=1.71 | 0.007171 mV | ff_hot vdd=1.71 |

The two loops lose the most. The differential loop keeps 76.4 deg at worst against 78.6 on the
schematic. The common-mode loop keeps 60.9 deg at ff_hot against 66.3; of that, the cover's
share on the core's nodes (179.7 fF on the lag node, 46.1 fF on each Miller top plate, 5.4 fF
on sense) costs 0.5 deg at tt (62.7 deg in the CI run, with `benches/cover.spice`; 63.3 deg without
it from `signoff sim signoff/kasadcdriver.toml supply cm_loop dm_loop --corner tt --samples 0`
at 0e2da50, which has the same cells and layout), and the rest is the core's own wiring, which
no run has split further. The capacitance at sense other than the detector's own (c_load_ff
of `cm_loop`) is 70.7 fF to 82.1 fF over the corners; the cover adds 5.4 fF of it, out of the
85 fF or so of room that the design review left at sense. The shelf reads -0.22 dB at worst
against -0.18 dB. The gain error grows
from 0.013 % to 0.018 % with the differential loop gain at 1 kHz, which drops from 77.2 dB to
74.9 dB at tt. The extracted devices carry Magic's junction areas and the generator's finger
counts in place of the schematic's hand-entered areas and nf, which we take to be a part of
the cause; no run has separated it from the wiring.

Since that run the core has gained vbp's bypass capacitors, and the error amplifier runs at
twice the current with the lag resistor halved and its capacitance doubled (design review row
R22). On the cells of de6525d the common-mode loop keeps 71.03 deg at ff_hot on the schematic
(`signoff sim signoff/kasadcdriver.toml cm_loop wake --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 --schematic`) and 67.38 deg on the extracted blocks (the README's CI run of
de6525d), a loss of 3.7 deg against 5.4 before; the wake-up takes 0.822 us and 0.833 us at
ss_cold. The table above was not rerun for the other rows; the README's results give every
row on the extracted blocks of de6525d.

## Pairs that must match

The capacitance to vss of the two outputs and of the two summing nodes, each pair within 5 %
of each other, from the extractions that `signoff run signoff/fda_core.toml --only pex` and
`signoff run signoff/kasadcdriver_top.toml --only pex` make (`make cover` runs both;
`benches/cover_caps.py` reads the same two netlists). In the macro the output figures hold
aop's and aon's wiring too, joined to outp and outn by the top cell's straps. Three states:
the CI run of 281ff15; dbfb514, with the ring drawn as the macro's supply pins and the signal
pins moved onto their tracks, the core unchanged (`make cover`); and f6b5408, with vbp's
bypass and the lag capacitors in the core (`make cover`).

| Pair | Commit | Core | Apart | Macro | Apart |
|---|---|---|---|---|---|
| outp, outn | 281ff15 | 26.55 fF, 26.36 fF | 0.7 % | 69.14 fF, 70.89 fF | 2.5 % |
| outp, outn | dbfb514 | 26.55 fF, 26.36 fF | 0.7 % | 69.23 fF, 71.10 fF | 2.7 % |
| outp, outn | f6b5408 | 26.55 fF, 26.27 fF | 1.1 % | 65.28 fF, 67.06 fF | 2.7 % |
| sp, sn | 281ff15 | 22.67 fF, 23.40 fF | 3.2 % | 28.67 fF, 29.54 fF | 3.0 % |
| sp, sn | dbfb514 | 22.67 fF, 23.40 fF | 3.2 % | 28.61 fF, 29.48 fF | 3.0 % |
| sp, sn | f6b5408 | 21.13 fF, 21.86 fF | 3.5 % | 26.96 fF, 27.83 fF | 3.2 % |

The outputs lost 4 fF each to vss in the macro at f6b5408 because aop and aon now run over the
wells and taps of vbp's capacitors, which are vdd; the two rows above the feedback array are
mirror images of the two below it so that both sides lose the same.
