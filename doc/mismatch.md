# Mismatch record

The output common-mode error and the detector's own error are set mostly by random mismatch,
so both are recorded over a larger set of samples than CI runs. `make mismatch` runs the `dc`
and `det` benches with 200 fixed-seed mismatch samples at tt and at ss_cold and prints the
spread of each row. It is not part of CI, which runs 20 samples at every corner.

The figures below come from one `make mismatch` run on the schematic of commit 5d88a7e
(the +-0.28 V `dc` sweep). It took about 7.5 minutes on 8 cores.
Every one of the 800 runs gave its figures.

| Row | Corner | Samples | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) | Worst (mV) | Limit (mV) |
|---|---|---|---|---|---|---|---|
| cm_error | tt | 200 | 3.305 | 2.164 | 9.796 | 11.559 | 20 |
| cm_error | ss_cold | 200 | 3.318 | 2.181 | 9.861 | 11.328 | 20 |
| det_mismatch | tt | 200 | 0.481 | 0.359 | 1.558 | 1.829 | 3 |
| det_mismatch | ss_cold | 200 | 0.482 | 0.359 | 1.559 | 1.834 | 3 |

The output common-mode error is the magnitude of the offset of the error amplifier and of the
first stage's imbalance as seen at the output. Its mean plus three sigma stays under 10 mV at
both corners, well inside the 15 mV that we set as the point at which the error amplifier's
offset would have to be cut, so its mirror and pair keep their sizes. The worst of 200 samples
(11.6 mV) is 8.4 mV inside the specification's limit. The spread hardly moves from tt to
ss_cold, which shows that the error amplifier keeps its gain at the cold slow corner.

The detector's error comes from the mismatch of its two 450 kOhm strings and reads the same at
both corners, because the strings are a single resistor type with no active devices.

An earlier run of the same target, with the `dc` sweep at +-0.26 V, lost 5 of 400 `dc` runs to
output offsets that kept one end of the sweep short of 1.0 V. Its figures are not used here;
the failure is kept in `doc/failures.md`.
