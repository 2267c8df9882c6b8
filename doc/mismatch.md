# Mismatch record

The output common-mode error and the detector's own error are set mostly by random mismatch,
so both are recorded over a larger set of samples than CI runs. `make mismatch` runs the `dc`
and `det` benches with 200 fixed-seed mismatch samples at tt and at ss_cold and prints the
spread of each row. It is not part of CI, which runs 20 samples at every corner.

The first record below comes from one `make mismatch` run on the schematic of commit 5d88a7e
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

## The drawn macro, before and after the layout repairs

The same target was then run on the extracted layout, once on the first drawing of the whole
core and bias block and once on the repaired drawing, to see what the layout adds to the
common-mode error. Each run was made in a git worktree of its commit after `make gds`, with
other runs sharing the machine's 8 cores, and each of the 800 runs gave its figures. Neither
run is part of CI.

- Before: commit a9b09c7, with the first `fda_core` (input pair with a tap on one side only,
  the error amplifier's dummies as separate diffusions and its mirror off-centre, the stage-1
  sinks 39 um apart, the lag MIMs' bottom plates on the lag node) and the first `bias_pd` (its
  mirrors in 1.25 um and 2.5 um fingers). About 20 minutes.
- After: commit 446286b, whose cells and layout are those of the CI run that the README names:
  the repairs of design review row R14, the core redrawn around the signal path, and the bias
  mirrors in fingers as wide as the core's. About 32 minutes.

| Row | Corner | Layout | Samples | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) | Worst (mV) | Limit (mV) |
|---|---|---|---|---|---|---|---|---|
| cm_error | tt | before | 200 | 3.766 | 2.683 | 11.814 | 14.456 | 20 |
| cm_error | tt | after | 200 | 2.969 | 2.010 | 8.999 | 10.342 | 20 |
| cm_error | ss_cold | before | 200 | 5.499 | 2.988 | 14.462 | 16.541 | 20 |
| cm_error | ss_cold | after | 200 | 2.972 | 1.952 | 8.827 | 10.178 | 20 |
| det_mismatch | tt | before | 200 | 0.470 | 0.357 | 1.540 | 1.795 | 3 |
| det_mismatch | tt | after | 200 | 0.415 | 0.328 | 1.398 | 1.552 | 3 |
| det_mismatch | ss_cold | before | 200 | 0.470 | 0.357 | 1.541 | 1.797 | 3 |
| det_mismatch | ss_cold | after | 200 | 0.415 | 0.328 | 1.399 | 1.559 | 3 |

The mean cm_error falls from 3.77 mV to 2.97 mV at tt and from 5.50 mV to 2.97 mV at ss_cold,
and its mean plus three sigma from 11.8 mV and 14.5 mV to 9.0 mV and 8.8 mV, back under the
10 mV that the schematic record showed. The first drawing's ss_cold figures sat close to the
15 mV at which the error amplifier's offset would have had to be cut. No run separates the
repairs from each other; the narrow bias fingers shifted vbp by 23 mV (`doc/failures.md`) and
with it the first stage's balance, which the repaired record no longer carries. The
detector's error falls by about 12 %, with its strings redrawn as nine 50 um strips each
between the two drawings; no run separates that from the rest either.

## The error amplifier at twice the current

The common-mode loop's repair (design review row R22) doubled the error amplifier's tail
current and its mirror, halved the mirror's degeneration, and halved the lag resistor, which
lowers the amplifier's gain at DC. The same target was run once more on the extracted layout
of 244642c (cells, layout and benches those of the README's CI run of de6525d), in the project's
own folder with nothing else running on the machine's 8 cores. It took about 23 minutes, and
each of the 800 runs gave its figures.

| Row | Corner | Samples | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) | Worst (mV) | Limit (mV) |
|---|---|---|---|---|---|---|---|
| cm_error | tt | 200 | 3.074 | 1.929 | 8.861 | 10.189 | 20 |
| cm_error | ss_cold | 200 | 3.195 | 2.073 | 9.413 | 10.556 | 20 |
| det_mismatch | tt | 200 | 0.517 | 0.399 | 1.714 | 2.290 | 3 |
| det_mismatch | ss_cold | 200 | 0.518 | 0.400 | 1.717 | 2.298 | 3 |

Against the repaired drawing above (446286b), the mean cm_error rises from 2.97 mV to 3.07 mV
at tt and from 2.97 mV to 3.20 mV at ss_cold, and its mean plus three sigma from 9.0 mV and
8.8 mV to 8.9 mV and 9.4 mV, still under the 10 mV that the schematic record showed and the
15 mV at which the error amplifier's offset would have to be cut. The worst sample reads
10.6 mV, 9.4 mV inside the limit. The detector's error reads higher (mean plus three sigma
1.71 mV against 1.40 mV, worst 2.30 mV against 1.56 mV) although its strings did not change.
The cause was not found, and no run has separated one; the figure stays within the 3 mV limit,
and the CI run's 20 samples give 2.29 mV at worst as well.
