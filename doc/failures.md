# Design failures

Each note names the failure, what caused it and what fixed it. Figures are from the schematic,
in `signoff sim` or `signoff run` runs on the cells of the commit named in each note.

## Common-mode loop margin of 32 degrees

The first `cm_loop` run (cells of 29b96b5) read 31.7 deg at 4.0 MHz at tt. The lag network (10 kOhm and 3.3 pF)
put its zero near 4.8 MHz, above the crossover, so the error amplifier still integrated at the
crossover and the loop had two integrators. Rlag went to three 10 kOhm units and Clag to
48 um x 48 um, which moved the zero near 1.1 MHz. With the controlled-share change below, the
loop crossed at 11 to 15 MHz with 66 to 69 deg over the four corners (cells of ae4142b).

## Outputs latched high at ss -40 C

At ss_cold the first cut (29b96b5) settled with both outputs at 1.70 V and `func` read 4.6 %. The PMOS
cascodes (L = 0.5 um) needed about 1.25 V of source-gate voltage there, and with vcp near
0.18 V they starved the first-stage outputs. The controlled share could not make up the
difference, because its 10 kOhm degeneration and the high threshold of L = 0.5 um devices
left cmc railed at 0.15 V. The cascodes, the controlled share and the error amplifier's mirror
went to L = 0.2 um, where pfet_01v8 needs about 0.15 V less at ss -40 C. cmc then rested at
0.28 V at ss_cold and 0.90 V at ff_hot.

## Output noise of 171 uVrms

`noise` read 171 uVrms at tt (cells of 29b96b5) against a plan of about 130. The first-stage sinks
(nfet_01v8, W/L = 10/1) gave 61 % of the noise power, almost all of it flicker noise. They
became W/L = 14.1/2, which keeps their current within 1.4 % across corners and brings the
output noise to 130 uVrms at tt (cells of ae4142b).

## Output common-mode error near its limit at ss -40 C

The first full `signoff run` (cells of d205379) met `cm_error` with 16.6 mV at ss_cold (sample 6), against a budget of
13 mV. The same sample read 4.2 mV at tt. At ss_cold cmc rested at 0.28 V, which left the error
amplifier's pair and tail near triode, so its gain collapsed and the first-stage imbalance
reached the output. The controlled share's degeneration went from 10 kOhm to 5 kOhm and the
mirror's from 40 kOhm to 20 kOhm, which frees about 0.1 V for cmc. Rlag went from 30 kOhm to
20 kOhm to keep the common-mode crossover near the differential one. The worst sample now
reads 7.8 mV (CI run of 8b5e042).

## DC sweep short of the full swing in mismatch samples

The first mismatch record (`make mismatch`, 200 samples at tt and ss_cold, cells of c89af57)
lost 5 of 400 `dc` runs. Those samples carried 30 to 40 mV of differential output offset, so
one end of the +-0.26 V sweep stopped between 0.997 V and 1.000 V and the measurement
rightly refused to give a figure. The sweep now runs to +-0.28 V, which leaves about 80 mV of
room at each end.

## Input-pair dummies seen as a third device

The first drawing of stage 1 put the input pair's end dummies on the fold-node diffusion with
their gates on vss. LVS does not drop such a device, so the extracted core held a third
nfet_01v8_lvt that the schematic does not have. Every end diffusion of the pair now sits on the
tail and the dummy gates are tied to the tail too, so each dummy has all its terminals on one
net and LVS drops it.

## Contact spacing in a generated guard ring

Asking the nfet generator for guard-ring contacts on both the bottom and the right side
(`viagb` and `viagr`) drew ring contacts closer than the kit allows (ct.2) on the stage-2
drivers. The drivers now take contacts on the bottom side only, which is also the side that
meets the vss rail.

## Model transient stalled on its own tolerances

The first run of the model's 10 kHz transient, before the deck was first committed, set reltol
to 1e-7 with tight abstol, vntol and chgtol, to push the numerical floor far below the
harmonics. It crawled on at steps near 1e-14 s and grew to 9 GB before it was stopped. With
reltol 1e-7 alone, ngspice gave up at the first time point (timestep too small at the
common-mode loop's internal node). At reltol 1e-6 with Gear integration the run takes 0.15 s
and reads the same THD as at 1e-5, so the deck uses that, and the bench checks each result
against a second run at twice the step instead of relying on the tolerances alone.

## Model unfit for an output that folds back

While choosing the planted model fault, a copy with the output stage's loads at L = 5 um (ten
times their length) limited the output at 0.38 V differential (model bench at tt on the
schematic of that copy), and beyond that the output fell back as the input grew. The
fifth-order fit of the gain over the swing then turned over inside its span, and the bench
stopped with an error rather than a figure. We first made the fit follow a smaller output limit
(it now spans up to 90 % of the limit, and continues straight beyond it), but a transfer that
folds back cannot be described by the model at all. The planted fault became drivers at a tenth
of their width, which keeps the transfer monotonic and moves the THD.

## Model THD 22 dB above the transistors'

The first model placed the gain's variation over the swing after its three poles, as a static
compression of the output. It read -89.4 dB of THD at 10 kHz at tt on the extracted core, while
a transient of the transistors with the same sine, step and periods read -113.8 dB on the
schematic (one-off runs at tt on the cells of 0e27b1d). With the bend after the dominant pole,
the loop corrects it only with its gain at the harmonic, about 50 dB at 30 kHz. In the
transistors the output stage sits inside its own Miller loop, which keeps it linear at 10 kHz,
and what is left of the DC bend is corrected with the full DC loop gain. The bend is now
subtracted ahead of the dominant pole, and in the CI run of 831f597 the model reads -112.8 dB
at tt against -111.3 dB for the extracted transistors. The model bench now runs that transistor
transient at every corner and prints it beside the model's figure.
