# Sizing of dls_inv_1

dls_inv_1 is drawn on 7 sites (3.22 um). Its sizes were chosen against the kit's device
mismatch: with the input at its active level and the output still near its old rail, the cell
must drive the output towards its new rail in every sample of the `*_mismatch_*` rows. Every
locked row also holds at both corners, on the netlist that `signoff extract` writes from the
generated layout, and the footer keeps the width and length that the micro-binned model set
needs (reports/model_set_study.md).

| device | kind | W/L (um) |
| --- | --- | --- |
| MN header | nfet_01v8_lvt | 0.43/0.15 |
| MPU pull-up | pfet_01v8_hvt | 0.50/0.15 |
| MPD pull-down | nfet_01v8 | 0.42/0.175 |
| MP footer | pfet_01v8 | 0.66/0.15 |

## Figures on the extracted netlist

Both columns come from `signoff sim signoff/dls.toml dc_inv_1 --corner C` on the tree of commit
d490023, with the bench benches/dc_inv_1.sp (1600 s ramp each way, 400 s hold before each sweep),
on the continuous model set.

| figure | tt_025C_0v40 | ss_025C_0v36 | locked limit |
| --- | --- | --- | --- |
| vdls_h_mv | 292.44 | 251.56 |  |
| vdls_l_mv | 65.621 | 132.49 | at least 20 |
| window_mv | 226.82 | 119.08 | at least 50 |
| vdls_h_margin_mv | 107.56 | 108.44 | at least 20 |
| voh_pct | 99.518 | 95.68 |  |
| vol_pct | 0.049345 | 0.27311 |  |
| nm_low_mv | 65.424 | 131.5 | at least 15 |
| nm_high_mv | 105.63 | 92.884 | at least 50 |
| ion_fa (pull-up, the weaker edge) | 36.956 | 2.359 | at least 10 (tt), 1 (ss) |
| pull-down current into Y at VDD/2 (fA) | 221.44 | 8.3706 | |
| ioff_fa | 2.524 | 2.5266 | at most 50 |

The tightest row is ion at ss, 1.36 fA over its bound. The A-low state draws the larger OFF
current at both corners.

## How the size was chosen

A rising edge starts with Y at ground, so the header's gate is at 0 V and the header and the
pull-up pass only subthreshold current, while the off pull-down leaks into p_ftr and through
the footer. With every device at 0.42/0.15 um the header path outweighed the pull-down's
leakage by about a factor of two between 10 and 50 mV on Y, and the pull-down's mismatch (a
spread of about 0.55 decades in its leakage) overturned that in 8 of 40 samples at tt. The
pull-down's leakage and its spread are lowest near 0.18 um, where the nfet models have a bin
edge and ngspice's two binning modes pick different bins, so it is 0.175 um long (median 0.75 fA
and 0.37 decades at Vds = 50 mV, against 1.93 fA and 0.56 decades at 0.15 um; 0.20 um and
longer leak more again). The header and the pull-up are the widest that the layout holds
without a second finger. At ss the edges are decided by junction leakage on Y, where the
pull-up's p+ drain lifts it and the pull-down's n+ drain pulls it down, so the two drains are
kept of similar area.

The candidates below were run with benches/mismatch.py outside signoff, on edited copies of the
schematic (the chosen sizes at tt on the extracted netlist), with signoff's corner headers and
.spiceinit and the seeds 1 to N. Those runs are not kept in the project. A failing sample is
counted once, whichever edge fails.

| header | pull-up | pull-down | footer | failing samples at tt | at ss |
| --- | --- | --- | --- | --- | --- |
| 0.42/0.15 | 0.42/0.15 hvt | 0.42/0.15 | 0.66/0.15 | 9 of 40 | 1 of 40 |
| 0.43/0.15 | 0.50/0.15 hvt | 0.42/0.175 (chosen) | 0.66/0.15 | 26 of 1000 | 0 of 200 |
| 0.43/0.15 | 0.50/0.15 hvt | 0.42/0.20 | 0.66/0.15 | 9 of 40 | 23 of 40 |
| two of 0.42/0.15 | 0.50/0.15 hvt | 0.42/0.25 | 0.66/0.15 | 86 of 100 | 100 of 100 |
| two of 0.42/0.15 | 0.50/0.15 hvt | 0.42/0.175 | 0.66/0.15 | 7 of 1000 | 0 of 600 |
| four of 0.42/0.15 | 0.50/0.15 hvt | 0.42/0.175 | 0.66/0.15 | 3 of 300 | 0 of 300 |
| two of 0.42/0.15 | 0.42/0.15 svt | 0.42/0.175 | 0.66/0.15 | 48 of 100 | 72 of 100 |
| 0.43/0.15 | 0.50/0.15 hvt | 0.42/0.175 | 0.66/0.175 | 3 of 600 | 0 of 300 |
| 0.43/0.15 | 0.50/0.15 hvt | 0.42/0.175 | 0.66/0.25 | 66 of 300 | 0 of 300 |

An svt pull-up mends the rising edge and then fails the falling one, because its own leakage
holds Y up. A longer footer bounds the pull-down's leakage, since p_ftr rises towards Y and the
footer then sits near zero bias, and 0.175 um cut the failures at tt about fivefold. On the
micro-binned model set, though, that footer carries almost no current at ss, and dls_inv_1 and
dls_nor2_1 no longer switch there (`make model-sets` on the same edit), so the footer stays at
0.15 um. A second header finger cuts the failures about fourfold at no cost in the locked rows
and is the next step, since the present layout holds one finger only.

With the chosen sizes the 40 samples of the `*_mismatch_*` rows pass at both corners. The
residual failures at tt are rising edges held low, in samples whose pull-down leaks far above
the median.

## Second measurement

`make second` runs benches/second.py, which simulates the extracted dls_inv_1 twice at each
corner with plain `ngspice -b`: the dc_inv_1 bench itself, and benches/dcsweep_inv_1.sp, which
sweeps A up from 0 and down from VDD in 0.5 mV steps. A sweep's threshold is taken where the
output jumps through VDD/2, and it counts only where the output bends into a fold before the
jump. The OFF current is the supply current at the first point of each sweep. The script fails
when a threshold is more than 5 mV from the bench's or the OFF current is outside 0.8 to 1.25
times the bench's, which catches a swapped edge or a factor of 2. On the tree of commit d490023:

| figure | tt ramp | tt sweep | ss ramp | ss sweep |
| --- | --- | --- | --- | --- |
| vdls_h_mv | 292.4 | 292.2 | 251.6 | 250.2 |
| vdls_l_mv | 65.62 | 65.75 | 132.5 | 134.8 |
| ioff_fa | 2.524 | 2.541 | 2.527 | 2.534 |

The bench's figures under plain ngspice equal those of the signoff run. tests/char compares
the Liberty's leakage with A low against ioff_fa (2.557 against 2.524 fA at tt in `make
char-test` on d490023), and signoff's arcs check compares the Liberty's leakage with its own
simulation of each state.

The 0 C stretch point converges more slowly: halving the ramp there moves the ss thresholds by
2.5 and 3.8 mV on the extracted netlist (same commands with `--at ramp=3200`, commit 2979ddb), so
the 0 C stretch values are good to about 4 mV.
