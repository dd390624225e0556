# Sizing of dls_nand2_1 and dls_nor2_1

dls_nand2_1 is drawn on 11 sites (5.06 um) and dls_nor2_1 on 10 (4.60 um). Their sizes were
chosen against the kit's device mismatch, as dls_inv_1's were (reports/sizing_inv_1.md), with
every locked row kept at both corners on the continuous model set. In both the footer is
0.66/0.15 um with its gate along the row, which the micro-binned model set needs at ss
(reports/model_set_study.md). Each pull-down is two 0.42/0.175 um gates in series, as in
dls_inv_1, and the two devices that meet Y on the same side share one Y drain: the parallel
pull-ups of dls_nand2_1 (n_hdr | B | Y | A | n_hdr) and the parallel pull-down stacks of
dls_nor2_1 (p_ftr | A | a_mid | A | Y | B | b_mid | B | p_ftr). dls_nand2_1's four pull-down
gates run Y | A | a_mid | A | n_mid | B | b_mid | B | p_ftr.

| device | dls_nand2_1 W/L (um) | dls_nor2_1 W/L (um) |
| --- | --- | --- |
| MN header, nfet_01v8_lvt | 0.90/0.15 | 0.65/0.15 |
| MPA, MPB pull-ups, pfet_01v8_hvt | 0.55/0.15, parallel | 0.50/0.15, series |
| MNA1, MNA2, MNB1, MNB2 pull-downs, nfet_01v8 | 0.42/0.175, all four in series | 0.42/0.175, two stacks of two in parallel |
| MP footer, pfet_01v8 | 0.66/0.15 | 0.66/0.15 |

## Figures of the chosen sizes

From `signoff sim signoff/dls.toml dc_nand2_1 --corner C` and `dc_nor2_1` on the extracted
netlists, tree of commit 8c601cb, on the continuous model set. Each figure is that of the worse
input.

| figure | nand2 tt | nand2 ss | nor2 tt | nor2 ss | locked limit |
| --- | --- | --- | --- | --- | --- |
| vdls_h_mv | 316.45 | 236.38 | 309.40 | 259.26 |  |
| vdls_l_mv | 86.832 | 69.208 | 84.497 | 171.96 | at least 20 |
| window_mv | 226.81 | 95.886 | 223.48 | 69.090 | at least 50 |
| vdls_h_margin_mv | 83.545 | 123.62 | 90.596 | 100.74 | at least 20 |
| voh_pct | 99.497 | 97.554 | 99.517 | 97.926 |  |
| vol_pct | 0.041919 | 0.21007 | 0.064994 | 0.36335 |  |
| nm_low_mv | 86.664 | 68.451 | 84.289 | 170.99 | at least 15 |
| nm_high_mv | 81.559 | 117.47 | 88.664 | 93.269 | at least 50 |
| ion_fa | 63.974 | 4.8999 | 40.622 | 3.4980 | at least 10 (tt), 1 (ss) |
| ioff_fa | 3.8355 | 3.6967 | 3.1375 | 3.1567 | at most 50 |

The tightest rows are dls_nor2_1's window at ss (19.1 mV over the bound) and dls_nand2_1's
nm_high at tt (31.6 mV over it).

## Ramp rate

The benches ramp each input over 1600 s. Halving the rate (`--at ramp=3200` on the same
commands, commit 2979ddb, with the sizes of that tree) moved the thresholds of each input by at
most 0.12 mV at tt and 0.68 mV at ss for dls_nand2_1 (vdls_l of input B), and at most 0.13 mV at
tt and 0.78 mV at ss for dls_nor2_1 (vdls_l of input A). The same run moved dls_inv_1's by at
most 0.10 and 0.59 mV. All are inside the bound that the benches' headers state.

## How the sizes were chosen

Both gates failed the mismatch rows the way dls_inv_1 did, their output held near ground after
the edge that should raise it, so they take its pull-down stack of two 0.42/0.175 um gates for
each input. The stack adds diffusion nodes, and at ss their junction leakage decides some
edges. In dls_nand2_1, when B falls with A high, the on A stack joins a_mid and n_mid to Y, and
their n+ junctions draw current from Y against the rising edge; when A falls, the off A stack
keeps them off Y. Making the inner nodes' junctions negligible in the schematic mended the B
edge at ss (the junction row below), which shows the cause. Interleaving the gates (A B A B or
A B B A from Y) leaves one node on Y in either case and also mends it, but A and B would then
cross in poly, and the layout was not redrawn for that, so dls_nand2_1 takes a 0.90 um header and
0.55 um pull-ups instead. dls_nor2_1's weakest edge at ss is B rising with A low, where the
off B pull-up leaks against the footer path; a wider header raises n_hdr and with it that
leakage, and narrower pull-ups lower it, so its header stops at 0.65 um and its pull-ups at
0.50 um. The on A pull-up also joins n_mid's p+ junction to Y in that state, which may weaken
the edge as a_mid and n_mid weaken dls_nand2_1's; no run has isolated it.

The candidates below were run with `signoff sim signoff/dls.toml mismatch_CELL --schematic
--samples N --corner C` on edited copies of the schematics, seeds 1 to N, and the last rows of
each cell on the extracted netlist without `--schematic`. Those runs are not kept in the
project. A count is of samples in which any input fails; the drive is the least current
towards the new rail of any sample.

| cell | sizes | netlist | failing samples at tt | at ss | weakest edge |
| --- | --- | --- | --- | --- | --- |
| dls_nand2_1 | stacks, header 0.45, pull-ups 0.50 | schematic | 0 of 600 | 13 of 300 | B rising at ss, -0.171 fA |
| dls_nand2_1 | the same, a_mid, n_mid and b_mid with 0.001 um2 junctions | schematic | | 0 of 300 | B rising at ss, 0.326 fA |
| dls_nand2_1 | the same, gates A B A B or A B B A from Y | schematic | | 0 of 300 | B rising at ss, 0.097 fA |
| dls_nand2_1 | stacks, header 0.90, pull-ups 0.50 | schematic | 0 of 600 | 3 of 300 | B rising at ss |
| dls_nand2_1 | stacks, header 0.45, pull-ups 0.55 | schematic | | 5 of 300 | B rising at ss |
| dls_nand2_1 | stacks, header 0.90, pull-ups 0.55 | schematic | | 1 of 300 | B rising at ss, -0.021 fA |
| dls_nand2_1 | the same (chosen) | extracted | 0 of 1000 | 1 of 300 | B rising at ss, -0.0014 fA |
| dls_nor2_1 | one gate each, header 0.45, pull-ups 0.55 | schematic | 29 of 600 | | rising at tt, -13.7 fA |
| dls_nor2_1 | the same with header 0.90 | schematic | 13 of 600 | | rising at tt |
| dls_nor2_1 | the same with header 0.90, pull-ups 0.75 | schematic | 17 of 600 | | rising at tt |
| dls_nor2_1 | stacks, header 0.45, pull-ups 0.55 | schematic | 0 of 600 | 0 of 300 | rising at tt, 0.112 fA |
| dls_nor2_1 | stacks, header 0.90, pull-ups 0.55 | schematic | 0 of 600 | | rising at tt, 1.46 fA |
| dls_nor2_1 | stacks, header 0.45, pull-ups 0.55 | extracted | 1 of 1000 | 0 of 300 | rising at tt, -0.023 fA |
| dls_nor2_1 | stacks, header 0.90, pull-ups 0.55 | extracted | 0 of 1000 | 2 of 300 | B falling at ss, -0.058 fA |
| dls_nor2_1 | stacks, header 0.65, pull-ups 0.55 | extracted | 0 of 1000 | 2 of 300 | B falling at ss, -0.052 fA |
| dls_nor2_1 | stacks, header 0.65, pull-ups 0.50 (chosen) | extracted | 0 of 1000 | 1 of 300 | B falling at ss, -0.026 fA |

With the stacks alone dls_nor2_1's window at ss fell to 53.2 mV on the schematic; the 0.65 um
header and 0.50 um pull-ups give 69.1 mV on the extracted netlist. The residual samples are
listed in `signoff/pending` as `library:mismatch_tail`; the 40 samples of every
`*_mismatch_*` row pass at both corners.
