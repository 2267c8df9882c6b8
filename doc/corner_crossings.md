# Corner crossings

The four locked corners leave out the skewed processes, fast silicon when cold, and the
resistors and capacitors pulled against the transistors. `make crossings` runs the detector and
mode-change benches, and the function, DC, step, wake, start-up and both loop benches at both
gains, at eight more corners, all at 1.71 V except ff cold:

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
extracted `fda_core` and `bias_pd` of commit edcf8ca (no mismatch), whose loop benches carry
what the top cell adds to the core's nodes, as CI's do: the core with the tapped feedback
strings and gain switches, the first stage's top sources re-split (pair 30 uA per side, fixed
32, sinks 35, controlled 33) and the nulling resistors at l = 12. The next commit lengthened
the switch drivers' PMOS against leakage, which none of these benches sees beyond the drivers'
edges. Earlier records, at gain 4 alone, are in this file's history.

## Results

Every block worked and every row was met at every crossing and at both gains, so no crossing
needed a repair or a new row. The corner that CI already holds as a row (ff, 85 C, 1.71 V,
resistors and capacitors low) stays in the project's configuration.

At gain 4:

| Corner | function (%) | linearity (mV) | cm error (mV) | step (ns) | wake (us) | startup (mV) | pm_dm (deg) | dm crossover (MHz) | 1 kHz loop gain (dB) | pm_cm (deg) | cm crossover (MHz) | shelf (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.0095 | 0.0038 | 2.16 | 79.8 | 0.859 | 2.16 | 85.6 | 15.0 | 74.8 | 88.4 | 24.1 | -0.223 |
| sf_hot | 0.0127 | 0.0067 | 1.87 | 95.4 | 0.690 | 1.87 | 84.4 | 11.6 | 72.4 | 84.1 | 16.2 | -0.214 |
| fs_cold | 0.0094 | 0.0038 | 2.60 | 74.9 | 0.746 | 2.60 | 84.4 | 15.7 | 75.0 | 88.6 | 24.4 | -0.228 |
| fs_hot | 0.0127 | 0.0067 | 2.54 | 91.6 | 0.609 | 2.54 | 83.9 | 12.0 | 72.5 | 83.8 | 16.5 | -0.220 |
| ff_cold | 0.0104 | 0.0035 | 1.86 | 79.7 | 0.761 | 1.86 | 85.9 | 15.2 | 74.0 | 89.5 | 24.8 | -0.217 |
| ss_cold_rc_low | 0.0088 | 0.0036 | 2.44 | 62.3 | 0.773 | 2.44 | 81.1 | 17.3 | 75.6 | 82.0 | 24.9 | -0.246 |
| ss_hot_rc_low | 0.0121 | 0.0064 | 2.32 | 76.7 | 0.631 | 2.32 | 80.9 | 13.3 | 73.1 | 78.1 | 17.0 | -0.237 |
| ff_hot_low_rc_high | 0.0141 | 0.0076 | 1.91 | 111.9 | 0.664 | 1.91 | 87.2 | 10.6 | 71.5 | 89.5 | 15.7 | -0.198 |
| Limit | 1.0 | 2.0 | 20 | 500 | 2.0 | 20 | 55 | | | 55 | | -0.5 |

At gain 1 (gain1 high):

| Corner | function (%) | linearity (mV) | cm error (mV) | step (ns) | wake (us) | startup (mV) | pm_dm (deg) | dm crossover (MHz) | 1 kHz loop gain (dB) | pm_cm (deg) | cm crossover (MHz) | shelf (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.0046 | 0.0018 | 2.16 | 39.9 | 0.817 | 2.16 | 70.9 | 38.4 | 82.8 | 87.5 | 23.7 | -0.223 |
| sf_hot | 0.0062 | 0.0030 | 1.87 | 41.7 | 0.639 | 1.87 | 70.7 | 28.8 | 80.4 | 83.1 | 15.9 | -0.214 |
| fs_cold | 0.0045 | 0.0017 | 2.60 | 37.5 | 0.706 | 2.60 | 67.9 | 39.2 | 82.9 | 87.4 | 23.8 | -0.228 |
| fs_hot | 0.0061 | 0.0030 | 2.54 | 40.0 | 0.559 | 2.54 | 69.4 | 29.6 | 80.5 | 82.4 | 16.1 | -0.220 |
| ff_cold | 0.0050 | 0.0016 | 1.86 | 39.8 | 0.718 | 1.86 | 71.0 | 38.8 | 82.0 | 88.5 | 24.4 | -0.218 |
| ss_cold_rc_low | 0.0044 | 0.0017 | 2.44 | 43.3 | 0.735 | 2.44 | 63.9 | 41.3 | 83.5 | 80.8 | 24.4 | -0.246 |
| ss_hot_rc_low | 0.0060 | 0.0030 | 2.32 | 47.7 | 0.585 | 2.32 | 64.8 | 31.4 | 81.0 | 76.8 | 16.6 | -0.238 |
| ff_hot_low_rc_high | 0.0067 | 0.0033 | 1.91 | 53.2 | 0.607 | 1.91 | 74.7 | 27.5 | 79.4 | 88.5 | 15.5 | -0.198 |
| Limit | 1.0 | 2.0 | 20 | 500 | 2.0 | 20 | 55 | | | 55 | | -0.5 |

The cm error column is the DC sweep's worst common-mode error without mismatch, and the
startup column the common-mode error after the supply ramp and after the clamp of both outputs
to vss, which settle to the same point. Mismatch is in the mismatch record. The smallest
margin of the set is the differential loop's at gain 1 with low passives, 63.9 deg at
ss_cold_rc_low and 64.8 deg at ss_hot_rc_low, where the lower resistors put the crossover at
41 and 31 MHz; both are under the 65 deg aimed for at the locked corners and above the rows'
55 deg. The wake-up is slowest at sf_cold, 0.859 us at gain 4. The step is slowest at fast,
hot and low supply with high passives (111.9 ns at gain 4).

The mode change (gain1 toggled both ways under 0.25 V of differential input) settles within
1 mV in 72.6 ns at sf_cold, 88.1 at sf_hot, 68.0 at fs_cold, 84.5 at fs_hot, 72.4 at ff_cold,
55.9 at ss_cold_rc_low, 70.3 at ss_hot_rc_low and 103.7 ns at ff_hot_low_rc_high, against the
500 ns of its row. The detector's differential load runs from 732 kOhm (ss_cold_rc_low) to
1111 kOhm (ff_hot_low_rc_high), and its sensing error without mismatch is below 1 nV.
