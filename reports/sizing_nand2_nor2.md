# Sizing of dls_nand2_1 and dls_nor2_1

Both gates are drawn on 8 sites (3.68 um). In dls_nand2_1 every device but the footer is at
0.42/0.15 um. In dls_nor2_1 the series pull-ups were widened and the pull-downs lengthened until
every row held with margin on the continuous model set (design review R13). In both, and in
dls_inv_1, the footer is 0.66/0.15 um with its gate along the row, which the micro-binned model
set needs at ss (reports/model_set_study.md). At 0.42 um both gates held every row on the
continuous set on 7 sites.

| device | dls_nand2_1 W/L (um) | dls_nor2_1 W/L (um) |
| --- | --- | --- |
| MN header, nfet_01v8_lvt | 0.42/0.15 | 0.42/0.15 |
| MPA, MPB pull-ups, pfet_01v8_hvt | 0.42/0.15, parallel | 0.70/0.15, series |
| MNA, MNB pull-downs, nfet_01v8 | 0.42/0.15, series | 0.42/0.16, parallel |
| MP footer, pfet_01v8 | 0.66/0.15 | 0.66/0.15 |

## Figures of the chosen sizes

From `signoff sim signoff/dls.toml dc_nand2_1` and `dc_nor2_1` on the extracted netlists, tree
of commit 271a371, on the continuous model set. Each figure is that of the worse input, and the
whole signoff run of the same tree gives the same values for the spec rows.

| figure | nand2 tt | nand2 ss | nor2 tt | nor2 ss | locked limit |
| --- | --- | --- | --- | --- | --- |
| vdls_h_mv | 267.64 | 214.19 | 277.33 | 232.09 | |
| vdls_l_mv | 32.226 | 72.435 | 40.095 | 92.191 | at least 20 |
| window_mv | 230.79 | 123.22 | 236.37 | 126.73 | at least 50 |
| vdls_h_margin_mv | 132.36 | 145.81 | 122.67 | 127.91 | at least 20 |
| voh_pct | 99.354 | 94.456 | 99.257 | 93.973 | |
| vol_pct | 0.068 | 0.375 | 0.071 | 0.384 | |
| nm_low_mv | 31.955 | 71.086 | 39.844 | 91.125 | at least 15 |
| nm_high_mv | 129.78 | 130.73 | 119.70 | 106.21 | at least 50 |
| ion_fa | 31.459 | 1.7791 | 29.336 | 1.9722 | at least 10 (tt), 1 (ss) |
| ioff_fa | 2.8668 | 2.8780 | 3.0703 | 3.0059 | at most 50 |

The tightest rows are ion at ss (nand2 0.78 fA and nor2 0.97 fA over the bound) and vdls_l at
tt (nand2 12.2 mV and nor2 20.1 mV over the bound).

## Ramp rate

The benches ramp each input over 1600 s. Halving the rate (`--at ramp=3200` on the same
commands, commit 2979ddb) moved the thresholds of each input by at most 0.12 mV at tt and 0.68 mV at ss for
dls_nand2_1 (vdls_l of input B), and at most 0.13 mV at tt and 0.78 mV at ss for dls_nor2_1
(vdls_l of input A). The same run moved dls_inv_1's by at most 0.10 and 0.59 mV. All are inside
the bound that the benches' headers state.

## How dls_nor2_1 was sized

This was done on the 7-site layout with the footer at 0.42/0.15 um, before the model-set study.
At 0.42/0.15 um the two parallel pull-downs leak twice as much as the inverter's one against a
pull-up stack of two devices, and the low threshold fell below its row. Each candidate below
was set as `Nor2Sizes`' default and in cells/dls_nor2_1.spice, drawn by `cellgen`, extracted
by `signoff extract signoff/dls.toml dls_nor2_1`, and simulated by `ngspice -b` with the
dc_nor2_1 deck that `signoff sim` writes, one run folder for each candidate and corner.

| pull-ups | pull-downs | vdls_l tt / ss (mV) | nm_low tt (mV) | window ss (mV) | ion tt / ss (fA) | all rows |
| --- | --- | --- | --- | --- | --- | --- |
| 0.42/0.15 | 0.42/0.15 | 12.2 / 18.2 | 12.0 | 159.5 | 24.8 / 1.06 | fail |
| 0.55/0.15 | 0.42/0.15 | 26.6 / 54.4 | 26.3 | 151.2 | 30.7 / 1.70 | hold |
| 0.60/0.15 | 0.42/0.15 | 25.9 / 61.0 | 25.6 | 149.4 | 30.2 / 1.81 | hold |
| 0.70/0.15 | 0.42/0.15 | 23.8 / 70.9 | 23.5 | 145.9 | 28.9 / 1.96 | hold |
| 0.42/0.15 | 0.42/0.16 | 30.9 / 32.1 | 30.7 | 149.7 | 25.3 / 1.07 | hold |
| 0.42/0.15 | 0.42/0.17 | 45.9 / 37.7 | 45.7 | 143.0 | 25.6 / 1.08 | hold |
| 0.55/0.15 | 0.42/0.16 | 42.6 / 75.5 | 42.3 | 137.9 | 31.1 / 1.71 | hold |
| 0.70/0.15 | 0.42/0.16 (chosen) | 40.6 / 96.4 | 40.3 | 129.0 | 29.4 / 1.97 | hold |
| 0.55/0.15 | 0.42/0.17 | 56.3 / 90.7 | 56.0 | 128.2 | 31.5 / 1.72 | hold |

A wider pull-up raises the ss ON current and both low thresholds. A longer pull-down raises
vdls_l at tt most, because it cuts the pull-downs' leakage, and it costs little ON current since
the pull-up is the weaker edge. The chosen pair nearly doubles the tightest bound (ion at ss)
and doubles vdls_l at tt, and it stayed on 7 sites.

A schematic study before the layout showed why the arrangement of the pull-downs matters at ss.
With estimated diffusion, a netlist whose two pull-downs each had their own Y drain stayed at a
settled low output of 28 mV with both inputs low at ss for 8000 s of simulation, because
the leakage of two n+ junctions on Y outweighed the pull-up stack. Sharing one Y drain between
them switched. The layout draws them as Y | A | p_ftr | B | Y, with two Y drains, and its
extracted netlist switches at ss with the chosen sizes, but the margin rests on the sizes.
Those schematic runs are not in the project.

## Not covered here

The micro-binned model set, and sizing for both sets, come with the model-set study.
