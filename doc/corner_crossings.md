# Corner crossings

The four locked corners leave out the skewed processes, fast silicon when cold, and the
resistors and capacitors pulled against the transistors. `make crossings` runs the detector,
function, DC, step, wake, start-up and both loop benches at eight more corners, all at 1.71 V
except ff cold:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.71 V | -40 C | typical |
| sf_hot | sf | 1.71 V | 85 C | typical |
| fs_cold | fs | 1.71 V | -40 C | typical |
| fs_hot | fs | 1.71 V | 85 C | typical |
| ff_cold | ff | 1.89 V | -40 C | typical |
| ss_cold_rc_low | ss | 1.71 V | -40 C | low |
| ss_hot_rc_low | ss | 1.71 V | 85 C | low |
| ff_hot_low_rc_high | ff | 1.71 V | 85 C | high |

These runs are not part of CI. The figures below come from one `make crossings` run on the
extracted `fda_core` and `bias_pd` of commit de6525d, that of the README's CI run (no
mismatch), whose loop benches carry what the top cell adds to the core's nodes, as CI's do: the
core with vbp's bypass capacitors, the error amplifier at 20 uA and the lag network of 10 kOhm
with its capacitance doubled. The record before that change, from 281ff15, and an earlier one
on the schematic of c89af57 are in this file's history.

## Results

Every block worked and every row was met at every crossing, so no crossing needed a repair
or a new row. The corner that CI already holds as a row (ff, 85 C, 1.71 V, resistors and
capacitors low) stays in the project's configuration.

| Corner | function (%) | linearity (mV) | cm error (mV) | step (ns) | wake (us) | startup (mV) | pm_dm (deg) | dm crossover (MHz) | 1 kHz loop gain (dB) | pm_cm (deg) | cm crossover (MHz) | shelf (dB) | detector load (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.0086 | 0.0034 | 1.30 | 68.7 | 0.836 | 1.30 | 76.4 | 14.2 | 75.5 | 72.6 | 13.9 | -0.221 | 887 |
| sf_hot | 0.0114 | 0.0060 | 0.63 | 83.5 | 0.667 | 0.63 | 77.0 | 11.2 | 73.3 | 70.7 | 9.7 | -0.213 | 943 |
| fs_cold | 0.0085 | 0.0034 | 1.56 | 64.0 | 0.721 | 1.56 | 76.0 | 14.9 | 75.7 | 72.0 | 14.0 | -0.227 | 887 |
| fs_hot | 0.0114 | 0.0060 | 1.03 | 79.5 | 0.584 | 1.03 | 76.7 | 11.5 | 73.3 | 69.7 | 9.8 | -0.220 | 943 |
| ff_cold | 0.0092 | 0.0031 | 0.75 | 69.1 | 0.733 | 0.75 | 77.0 | 14.4 | 75.0 | 72.6 | 14.0 | -0.217 | 918 |
| ss_cold_rc_low | 0.0081 | 0.0033 | 1.70 | 53.3 | 0.753 | 1.70 | 74.4 | 16.6 | 76.3 | 69.7 | 15.1 | -0.246 | 732 |
| ss_hot_rc_low | 0.0109 | 0.0057 | 1.18 | 67.7 | 0.610 | 1.18 | 75.3 | 12.9 | 73.9 | 67.5 | 10.5 | -0.237 | 778 |
| ff_hot_low_rc_high | 0.0123 | 0.0065 | 0.32 | 96.1 | 0.635 | 0.32 | 78.3 | 10.1 | 72.5 | 72.5 | 9.0 | -0.198 | 1111 |
| Limit | 1.0 | 2.0 | 20 | 500 | 2.0 | 20 | 55 | | | 55 | | -0.5 | |

The cm error column is the DC sweep's worst common-mode error without mismatch, and the
startup column the common-mode error after the supply ramp, which settles to the same point;
the detector's own sensing error is below 1 nV at every crossing for the same reason. Mismatch
is in the mismatch record. The common-mode loop's phase, the smallest margin of the record
before the change (58.4 deg at ss_cold_rc_low, 59.2 deg at ss_hot_rc_low, 281ff15), is now
67.5 deg at its worst, at ss_hot_rc_low, and 69.7 deg at ss_cold_rc_low. The wake-up is slowest
at sf_cold, 0.836 us against 0.758 us before. The step is slowest at fast, hot and low supply
with high passives (96.1 ns, at the lowest differential crossover of the set).
