# Sizing of dls_nand2_1 and dls_nor2_1

Both gates are drawn on 8 sites (3.68 um). Their sizes were chosen against the kit's device
mismatch, as dls_inv_1's were (reports/sizing_inv_1.md), with every locked row kept at both
corners on the continuous model set. In both the footer is 0.66/0.15 um with its gate along
the row, which the micro-binned model set needs at ss (reports/model_set_study.md), and the two
devices that meet Y on the same side share one Y drain: the parallel pull-ups of dls_nand2_1
(n_hdr | B | Y | A | n_hdr) and the parallel pull-downs of dls_nor2_1 (p_ftr | A | Y | B | p_ftr).

| device | dls_nand2_1 W/L (um) | dls_nor2_1 W/L (um) |
| --- | --- | --- |
| MN header, nfet_01v8_lvt | 0.45/0.15 | 0.45/0.15 |
| MPA, MPB pull-ups, pfet_01v8_hvt | 0.50/0.15, parallel | 0.55/0.15, series |
| MNA, MNB pull-downs, nfet_01v8 | 0.42/0.175, series | 0.42/0.175, parallel |
| MP footer, pfet_01v8 | 0.66/0.15 | 0.66/0.15 |

## Figures of the chosen sizes

From `signoff sim signoff/dls.toml dc_nand2_1 --corner C` and `dc_nor2_1` on the extracted
netlists, tree of commit d490023, on the continuous model set. Each figure is that of the worse
input.

| figure | nand2 tt | nand2 ss | nor2 tt | nor2 ss | locked limit |
| --- | --- | --- | --- | --- | --- |
| vdls_h_mv | 295.85 | 230.69 | 296.26 | 266.49 |  |
| vdls_l_mv | 64.841 | 107.84 | 66.329 | 166.77 | at least 20 |
| window_mv | 227.07 | 84.029 | 228.97 | 79.169 | at least 50 |
| vdls_h_margin_mv | 104.15 | 129.31 | 103.74 | 93.507 | at least 20 |
| voh_pct | 99.41 | 95.144 | 99.484 | 96.986 |  |
| vol_pct | 0.05077 | 0.21779 | 0.066536 | 0.36693 |  |
| nm_low_mv | 64.638 | 107.05 | 66.097 | 165.77 | at least 15 |
| nm_high_mv | 101.79 | 116.08 | 101.67 | 82.658 | at least 50 |
| ion_fa | 38.032 | 2.3685 | 33.598 | 2.5444 | at least 10 (tt), 1 (ss) |
| ioff_fa | 2.7855 | 2.7865 | 2.8614 | 2.8712 | at most 50 |

The tightest rows are ion at ss (nand2 1.37 fA and nor2 1.54 fA over the bound) and the window
at ss (nand2 34.0 mV and nor2 29.2 mV over the bound).

## Ramp rate

The benches ramp each input over 1600 s. Halving the rate (`--at ramp=3200` on the same
commands, commit 2979ddb, with the sizes of that tree) moved the thresholds of each input by at
most 0.12 mV at tt and 0.68 mV at ss for dls_nand2_1 (vdls_l of input B), and at most 0.13 mV at
tt and 0.78 mV at ss for dls_nor2_1 (vdls_l of input A). The same run moved dls_inv_1's by at
most 0.10 and 0.59 mV. All are inside the bound that the benches' headers state.

## How the sizes were chosen

Both gates failed the mismatch rows the way dls_inv_1 did, their output held near ground after
the edge that should raise it, so they take its pull-down length (0.175 um) and headers and
pull-ups as wide as their layouts hold with one finger. At ss the edges are decided by junction
leakage on Y. Two pull-up drains on Y, as dls_nand2_1 was first drawn, lift it enough to hold
the falling edge in some samples, and two pull-down drains, as dls_nor2_1 was first drawn, hold
the rising edge down. Sharing one drain between the two devices halves that diffusion.

The candidates below were run with benches/mismatch.py outside signoff, on edited copies of the
schematics (dls_nor2_1's chosen sizes also on the extracted netlist), with signoff's corner
headers and .spiceinit and the seeds 1 to N. Those runs are not kept in the project. A count
is of samples in which any input fails.

| cell | Y drains | sizes | failing samples at tt | at ss |
| --- | --- | --- | --- | --- |
| dls_nand2_1 | two pull-up | header 0.45, pull-ups 0.42, pull-downs 0.42/0.175 | 3 of 100 | 7 of 100 |
| dls_nand2_1 | one pull-up (chosen) | header 0.45, pull-ups 0.50, pull-downs 0.42/0.175 | 6 of 300 | 0 of 300 |
| dls_nor2_1 | two pull-down | header 0.45, pull-ups 0.70, pull-downs 0.42/0.175 | 4 of 100 | 2 of 100 |
| dls_nor2_1 | one pull-down (chosen) | header 0.45, pull-ups 0.55, pull-downs 0.42/0.175 | 29 of 600 (extracted: 44 of 600) | 0 of 300 |
| dls_nor2_1 | one pull-down | the same with pull-ups 0.65 and a 0.66/0.175 footer | 8 of 600 | 1 of 300 |
| dls_nor2_1 | one pull-down | the chosen sizes with a 0.66/0.175 footer | 7 of 600 | 2 of 300 |
| dls_nor2_1 | one pull-down | the chosen sizes with two header fingers | 17 of 600 | not run |

dls_nor2_1 stays the weakest cell at tt, because both of its pull-downs leak on the rising edge
against a header path through two pull-ups in series. A 0.175 um footer cuts its failures at tt
about fourfold, and the micro-binned set then fails at ss, as for dls_inv_1.
