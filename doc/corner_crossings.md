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
extracted `fda_core` and `bias_pd` of commit 281ff15 (no mismatch), whose loop benches carry
what the top cell adds to the core's nodes, as CI's do. An earlier record, on the schematic of
c89af57 with the loop gain of the common-mode loop still taken from H/(1 - H), is in this file's
history.

## Results

Every block worked and every row was met at every crossing, so no crossing needed a repair
or a new row. The corner that CI already holds as a row (ff, 85 C, 1.71 V, resistors and
capacitors low) stays in the project's configuration.

| Corner | function (%) | linearity (mV) | cm error (mV) | step (ns) | wake (us) | startup (mV) | pm_dm (deg) | dm crossover (MHz) | 1 kHz loop gain (dB) | pm_cm (deg) | cm crossover (MHz) | shelf (dB) | detector load (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.0086 | 0.0034 | 1.22 | 68.7 | 0.758 | 1.22 | 76.4 | 14.2 | 75.5 | 62.3 | 17.4 | -0.217 | 887 |
| sf_hot | 0.0114 | 0.0060 | 0.72 | 83.5 | 0.602 | 0.72 | 77.0 | 11.2 | 73.3 | 63.1 | 12.5 | -0.208 | 943 |
| fs_cold | 0.0085 | 0.0034 | 1.42 | 63.9 | 0.664 | 1.42 | 76.0 | 14.9 | 75.7 | 61.7 | 18.0 | -0.216 | 887 |
| fs_hot | 0.0114 | 0.0060 | 1.11 | 79.4 | 0.527 | 1.11 | 76.7 | 11.5 | 73.3 | 62.5 | 12.9 | -0.210 | 943 |
| ff_cold | 0.0092 | 0.0031 | 1.05 | 69.1 | 0.668 | 1.05 | 77.0 | 14.4 | 75.0 | 63.2 | 17.5 | -0.212 | 918 |
| ss_cold_rc_low | 0.0081 | 0.0033 | 1.39 | 52.7 | 0.653 | 1.39 | 74.5 | 16.6 | 76.3 | 58.4 | 19.3 | -0.234 | 732 |
| ss_hot_rc_low | 0.0109 | 0.0057 | 0.98 | 67.6 | 0.529 | 0.98 | 75.3 | 12.9 | 73.9 | 59.2 | 13.8 | -0.226 | 778 |
| ff_hot_low_rc_high | 0.0123 | 0.0065 | 0.82 | 96.4 | 0.594 | 0.82 | 78.3 | 10.1 | 72.5 | 66.1 | 11.6 | -0.193 | 1111 |
| Limit | 1.0 | 2.0 | 20 | 500 | 2.0 | 20 | 55 | | | 55 | | -0.5 | |

The cm error column is the DC sweep's worst common-mode error without mismatch, and the
startup column the common-mode error after the supply ramp, which settles to the same point;
the detector's own sensing error is below 1 nV at every crossing for the same reason. Mismatch
is in the mismatch record. The smallest margin is the common-mode loop's phase with slow
transistors and low passives: 58.4 deg at ss_cold_rc_low, 3.4 deg above the limit, where the
loop crosses highest (19.3 MHz). The step is slowest at fast, hot and low supply with high
passives (96.4 ns, at the lowest differential crossover of the set).
