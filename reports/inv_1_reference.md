# The DLS cells beside sky130_fd_sc_hd__inv_1

The three DLS cells drawn so far and the kit's inv_1 were measured with the same DC bench
definitions, on the netlists that `signoff extract` writes from the layouts, on the kit's
continuous model set. The DLS columns come from `signoff sim signoff/dls.toml dc_inv_1`,
`dc_nand2_1` and `dc_nor2_1`, and the kit's from `signoff sim signoff/dls.toml ref_inv`, all on
the tree of commit 271a371. For the two-input gates every figure is that of the worse input.
Areas are signoff's `CELL.area_um2` figures of the same tree, and the kit's inv_1 is its LEF
size (1.38 by 2.72 um).

## tt_025C_0v40 (tt, 0.40 V, 25 C)

| figure | dls_inv_1 | dls_nand2_1 | dls_nor2_1 | kit inv_1 |
| --- | --- | --- | --- | --- |
| vdls_h (mV) | 263.0 | 267.6 | 277.3 | 157.2 |
| vdls_l (mV) | 31.2 | 32.2 | 40.1 | 157.2 |
| window (mV) | 231.8 | 230.8 | 236.4 | 0.0 |
| VOH (% of VDD) | 99.48 | 99.35 | 99.26 | 100.00 |
| VOL (% of VDD) | 0.047 | 0.068 | 0.071 | 0.000 |
| ON current (fA) | 31.4 | 31.5 | 29.3 | 86,016 |
| OFF current (fA) | 2.57 | 2.87 | 3.07 | 21.0 |
| area (um2) | 7.51 | 10.01 | 10.01 | 3.75 |

## ss_025C_0v36 (ss, 0.36 V, 25 C)

| figure | dls_inv_1 | dls_nand2_1 | dls_nor2_1 | kit inv_1 |
| --- | --- | --- | --- | --- |
| vdls_h (mV) | 201.9 | 214.2 | 232.1 | 118.5 |
| vdls_l (mV) | 58.8 | 72.4 | 92.2 | 118.5 |
| window (mV) | 143.2 | 123.2 | 126.7 | 0.0 |
| VOH (% of VDD) | 95.36 | 94.46 | 93.97 | 99.98 |
| VOL (% of VDD) | 0.262 | 0.375 | 0.384 | 0.000 |
| ON current (fA) | 1.73 | 1.78 | 1.97 | 3,301 |
| OFF current (fA) | 2.51 | 2.88 | 3.01 | 6.10 |

The ON current is the weaker of the pull-up and pull-down currents into Y held at VDD/2. The
OFF current is the larger of the static states, with VPWR and VPB on one source. The weaker
edge is the pull-up in every DLS cell at both corners.

## What super-cutoff buys at 0.4 V

The kit's inv_1 already uses an hvt PMOS. Its OFF current is set by the standard-threshold
NMOS when A is low, 21.0 fA at tt, while with A high the hvt PMOS leaks only 1.65 fA. The DLS
inverter draws 2.47 fA with A high and 2.57 fA with A low. So against the kit's standard NMOS
the header and footer cut the leakage by about 8 times at tt and 2.4 times at ss, and against
its hvt PMOS they gain nothing. The per-state currents are the `ioff_high` and `ioff_low`
measures of the same runs.

The price is drive. The DLS inverter's ON current is 2,700 times lower than the kit's at tt and
1,900 times lower at ss, because the header or footer in series with the active network has its
gate at the output, which is at VDD/2 for this figure, and the cell is twice as large. What the
DLS cells add that the kit cannot give is the hysteresis window of 123 to 236 mV and a leakage
that stays near 2.5 to 3.1 fA in every state of every cell. They suit nodes that switch once a
second or slower, as in the oscillator of the JSSC paper (A pW-Power Hz-Range Oscillator
Operating With a 0.3-1.8-V Unregulated Supply, Section II), and not logic with any speed target.

## Supply range

`signoff sim signoff/dls.toml chain_inv_1` (same tree) runs two dls_inv_1 in a chain and
prints the worst settled low and high output of either stage. At 0.3, 0.6 and 1.0 V both
stages switch at both corners (low output at most 2.3% of the supply, high output at least
93.4%). At 1.4 V the worse low output is 14% of the supply at tt and 22% at ss, and the
second stage no longer switches (its high output stays at 0.7% and 3.3%). The supported supply
range is therefore 0.3 to 1.0 V. Points between 1.0 and 1.4 V were not run.

## Not measured here

Delay, energy and input capacitance come with the characterisation. The figures above are on
the continuous model set, which signoff simulates. reports/model_sets.md gives the same figures
on the micro-binned set.
