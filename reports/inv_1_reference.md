# The DLS cells beside sky130_fd_sc_hd__inv_1

The three DLS cells drawn so far and the kit's inv_1 were measured with the same DC bench
definitions, on the netlists that `signoff extract` writes from the layouts, on the kit's
continuous model set. The DLS columns come from `signoff sim signoff/dls.toml dc_inv_1`,
`dc_nand2_1` and `dc_nor2_1` on the tree of commit 8c601cb, and the kit's from `signoff sim
signoff/dls.toml ref_inv` on the tree of commit 271a371, whose kit cell and bench are the same.
For the two-input gates every figure is that of the worse input. The DLS areas are signoff's
`CELL.area_um2` figures of commit 8c601cb, and the kit's inv_1 is its LEF size (1.38 by 2.72 um).

## tt_025C_0v40 (tt, 0.40 V, 25 C)

| figure | dls_inv_1 | dls_nand2_1 | dls_nor2_1 | kit inv_1 |
| --- | --- | --- | --- | --- |
| vdls_h (mV) | 305.0 | 316.5 | 309.4 | 157.2 |
| vdls_l (mV) | 81.4 | 86.8 | 84.5 | 157.2 |
| window (mV) | 223.6 | 226.8 | 223.5 | 0.0 |
| VOH (% of VDD) | 99.45 | 99.50 | 99.52 | 100.00 |
| VOL (% of VDD) | 0.049 | 0.042 | 0.065 | 0.000 |
| ON current (fA) | 37.0 | 64.0 | 40.6 | 86,016 |
| OFF current (fA) | 2.66 | 3.84 | 3.14 | 21.0 |
| area (um2) | 8.76 | 13.76 | 12.51 | 3.75 |

## ss_025C_0v36 (ss, 0.36 V, 25 C)

| figure | dls_inv_1 | dls_nand2_1 | dls_nor2_1 | kit inv_1 |
| --- | --- | --- | --- | --- |
| vdls_h (mV) | 237.2 | 236.4 | 259.3 | 118.5 |
| vdls_l (mV) | 139.8 | 69.2 | 172.0 | 118.5 |
| window (mV) | 97.4 | 95.9 | 69.1 | 0.0 |
| VOH (% of VDD) | 95.67 | 97.55 | 97.93 | 99.98 |
| VOL (% of VDD) | 0.274 | 0.210 | 0.363 | 0.000 |
| ON current (fA) | 2.36 | 4.90 | 3.50 | 3,301 |
| OFF current (fA) | 2.53 | 3.70 | 3.16 | 6.10 |

The ON current is the weaker of the pull-up and pull-down currents into Y held at VDD/2. The
OFF current is the larger of the static states, with VPWR and VPB on one source. The weaker
edge is the pull-up in every DLS cell at both corners but dls_nand2_1 at ss, whose four
pull-down gates in series draw 4.90 fA against its pull-up's 5.83 fA.

## What super-cutoff buys at 0.4 V

The kit's inv_1 already uses an hvt PMOS. Its OFF current is set by the standard-threshold
NMOS when A is low, 21.0 fA at tt, while with A high the hvt PMOS leaks only 1.65 fA. The DLS
inverter draws 2.52 fA with A high and 2.66 fA with A low. So against the kit's standard NMOS
the header and footer cut the leakage by about 8 times at tt and 2.4 times at ss, and against
its hvt PMOS they gain nothing. The per-state currents are the `ioff_high` and `ioff_low`
measures of the same runs.

The price is drive. The DLS inverter's ON current is 2,300 times lower than the kit's at tt and
1,400 times lower at ss, because the header or footer in series with the active network has its
gate at the output, which is at VDD/2 for this figure, and the cell is 2.3 times as large. What the
DLS cells add that the kit cannot give is the hysteresis window of 69 to 227 mV and a leakage
that stays near 2.5 to 3.9 fA in every state of every cell. They suit nodes that switch once a
second or slower, as in the oscillator of the JSSC paper (A pW-Power Hz-Range Oscillator
Operating With a 0.3-1.8-V Unregulated Supply, Section II), and not logic with any speed target.

## Supply range

`signoff sim signoff/dls.toml chain_inv_1` (same tree) runs two dls_inv_1 in a chain and
prints the worst settled low and high output of either stage. At 0.3, 0.6 and 1.0 V both
stages switch at both corners (low output at most 2.0% of the supply, high output at least
94.3%). At 1.4 V the worse low output is 13% of the supply at tt and 21% at ss, and the
second stage no longer switches (its high output stays at 0.7% and 2.5%). The supported supply
range is therefore 0.3 to 1.0 V at tt and ss, except that dls_nand2_1 at ss fails to raise Y when
B falls with A high from 0.8 to 1.0 V (Y at 4.45% of VDD at 0.8 V and 2.57% at 1.0 V, `signoff
sim signoff/dls.toml supply_nand2_1` on the cells of commit aa1ba67). Points between 1.0 and
1.4 V were not run. The cells are signed off at tt and ss only: at the sf corner (slow NMOS, fast
PMOS), 25 C and 1.0 V, DLS gates driven by DLS inverters failed to follow their inputs in a run
on the cells of commit cd2f773, and the cells as drawn now have not been run at sf.

## Not measured here

Delay, energy and input capacitance come with the characterisation. The figures above are on
the continuous model set, which signoff simulates, and at 25 C, the only temperature signed off;
at ss and 100 C DLS gates failed to switch each other in a run on the cells of commit cd2f773,
and the cells as drawn now have not been run there. reports/model_sets.md gives the same figures
on the micro-binned set.
