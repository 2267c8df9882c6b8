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
schematic of commit c89af57 (no mismatch), which took 47 s on 8 cores.

## Results

Every block worked and every row was met at every crossing, so no crossing needed a repair
or a new row. The corner that CI already holds as a row (ff, 85 C, 1.71 V, resistors and
capacitors low) stays in the project's configuration.

| Corner | function (%) | linearity (mV) | cm error (mV) | step (ns) | wake (us) | startup (mV) | pm_dm (deg) | dm crossover (MHz) | 1 kHz loop gain (dB) | pm_cm (deg) | cm crossover (MHz) | shelf (dB) | detector load (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.0059 | 0.0024 | 1.82 | 70.0 | 0.725 | 1.82 | 79.3 | 15.1 | 78.2 | 70.2 | 20.4 | -0.165 | 876 |
| sf_hot | 0.0084 | 0.0045 | 1.22 | 85.9 | 0.590 | 1.22 | 79.6 | 11.6 | 75.4 | 70.1 | 14.0 | -0.153 | 931 |
| fs_cold | 0.0059 | 0.0024 | 2.07 | 67.9 | 0.672 | 2.07 | 79.0 | 15.3 | 78.2 | 70.0 | 20.4 | -0.160 | 876 |
| fs_hot | 0.0085 | 0.0044 | 1.77 | 83.4 | 0.540 | 1.77 | 79.3 | 11.8 | 75.4 | 69.8 | 14.2 | -0.153 | 931 |
| ff_cold | 0.0075 | 0.0025 | 1.70 | 70.0 | 0.650 | 1.70 | 79.8 | 15.2 | 76.5 | 71.0 | 20.7 | -0.157 | 906 |
| ss_cold_rc_low | 0.0052 | 0.0021 | 1.87 | 57.3 | 0.645 | 1.87 | 77.6 | 17.3 | 79.4 | 66.6 | 22.0 | -0.172 | 722 |
| ss_hot_rc_low | 0.0077 | 0.0040 | 1.49 | 71.3 | 0.528 | 1.49 | 78.0 | 13.3 | 76.4 | 66.4 | 15.1 | -0.164 | 768 |
| ff_hot_low_rc_high | 0.0106 | 0.0056 | 1.42 | 98.8 | 0.597 | 1.42 | 80.8 | 10.4 | 73.6 | 73.0 | 13.1 | -0.143 | 1097 |
| Limit | 1.0 | 2.0 | 20 | 500 | 2.0 | 20 | 55 | | | 55 | | -0.5 | |

The cm error column is the DC sweep's worst common-mode error without mismatch, and the
detector's own sensing error is below 1 nV at every crossing for the same reason. Mismatch
is in the mismatch record. The smallest margins are the common-mode loop's phase with slow
transistors and low passives (66.4 deg at ss_hot_rc_low) and the step at fast, hot and low
supply with high passives (98.8 ns, at the lowest differential crossover of the set).
