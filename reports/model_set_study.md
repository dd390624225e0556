# The DLS cells on the kit's two model sets: why they differ and how the cells were sized

The kit ships two ngspice model sets. signoff simulates the continuous set (libs.tech/combined),
and the specification is signed off on it. The older micro-binned set
(libs.tech/ngspice/sky130.lib.spice) is what many sky130 designs still simulate with. `make
model-sets` runs the DC bench of every drawn cell on both sets at both corners and writes
reports/model_sets.md, which holds every figure quoted here unless a paragraph names another run.

## Which device makes the difference

On the cells as first drawn, with 0.42 um footers (reports/model_sets.md as committed in
27120da, from which the figures of this section come), every locked figure held on both sets at
tt. At ss the micro-binned set left dls_inv_1's low output at 19.7% of VDD, dls_nor2_1's at 34%
and dls_nand2_1's at 53%, where it no longer crosses VDD/2 at all. The report's device swap takes
one device kind of dls_inv_1 at a time from the micro-binned set and keeps the others on the
continuous set. At ss the footer alone (pfet_01v8) moves VOL from 0.55% to 20.2% and the
pull-down's ON current from 10.45 fA to 0.139 fA, which is nearly all of the whole set's change
(19.7% and 0.151 fA). The hvt pull-up alone lowers the pull-up ON current from 1.74 to 0.74 fA,
and the lvt header alone raises it to 2.67 fA, so on the whole micro-binned set they almost
cancel (1.09 fA). At tt the hvt pull-up alone accounts for the whole difference between the sets
(vdls_l 31.6 against 45.3 mV).

The footer is a PMOS between p_ftr and VGND whose gate is the output. While the output is
above p_ftr, the footer's gate is at or above its source, so every pull-down current of the cell
is the footer's current in deep subthreshold, where the two model sets are furthest apart.

## Footer width

The micro-binned pfet_01v8 is binned by width at 0.42, 0.55, 0.64 and 0.84 um (for L from 0.15
to 0.18 um), and its current at this bias does not follow the width. With only the footer's
w and l changed in the extracted dls_inv_1 (its ad and as scaled with w), the DC bench at ss
gave:

| footer W/L (um) | micro-binned ion_fa | micro-binned VOL (%) | continuous ion_fa |
| --- | --- | --- | --- |
| 0.42/0.15 (as first drawn) | 0.151 | 19.7 | 1.736 |
| 0.48/0.15 | 0.174 | 20.5 | 1.733 |
| 0.55/0.15 | 0.191 | 21.8 | 1.731 |
| 0.60/0.15 | 1.102 | 11.3 | 1.731 |
| 0.64/0.15 | 1.097 | 4.45 | 1.732 |
| 0.66/0.15 | 1.100 | 6.14 | 1.733 |
| 0.70/0.15 | 1.103 | 10.3 | 1.734 |
| 0.75/0.15 | 0.839 | 16.7 | 1.735 |
| 0.80/0.15 | 0.370 | 24.4 | 1.736 |
| 0.84/0.15 | 0.175 | 32.2 | 1.737 |
| 0.42/0.18 | 0.105 | 21.0 | 1.744 |

These runs used benches/decks.py on edited copies of the netlist that `signoff extract` wrote,
and they are not kept in the project. On the continuous set the footer's width hardly matters,
because the footer is not the limit there. A footer of 0.66/0.15 um held every locked row on
both sets at both corners in all three cells in the same kind of run, with the micro-binned ON
current at ss 10% to 37% above its bound, and it sits away from both bin edges. It is now drawn
in all three cells.

With the 0.66 um footers (reports/model_sets.md of commit 2979ddb), the tightest figures on the
micro-binned set at ss are:

| figure | dls_inv_1 | dls_nand2_1 | dls_nor2_1 | bound |
| --- | --- | --- | --- | --- |
| ion_fa, micro-binned | 1.100 | 1.165 | 1.366 | at least 1 |
| ion_fa, continuous | 1.733 | 1.778 | 1.972 | at least 1 |
| nm_low_mv, micro-binned | 29.22 | 51.50 | 69.73 | at least 15 |
| window_mv, micro-binned | 147.1 | 134.6 | 102.6 | at least 50 |
| vol_pct, micro-binned | 6.135 | 8.213 | 8.130 | |

On the continuous set the wider footer moved the thresholds by up to 11 mV (dls_nand2_1's vdls_h
at ss, 225.5 to 214.1 mV) and raised the pull-down ON current, and no locked row was lost. dls_nand2_1 and dls_nor2_1 grew from 7 to 8 sites to hold the turned
footer, and dls_inv_1 stayed on 6.

## What this means for a user

The signed-off figures are the continuous set's. A design simulated on the micro-binned set will
see the same cells switch at both corners with the margins in reports/model_sets.md, which are
thinner at ss for most figures: the ON current there is 1.6 to 2.0 fA against 2.4 to 4.9 fA on
the continuous set, dls_nand2_1's nm_low is 13.5 mV against its bound of 15 mV, and
dls_srlatch_1 ends its power-up ramp in the third state of design review R10, both outputs near
ground (split 7.7% against at least 80%). Both are listed in `signoff/pending`. The footer is
held at 0.66/0.15 um for this set, and a later change of it must be judged on both sets. 0.55
and 0.75 um fail on the micro-binned set, and so does a 0.175 um length, tried in an earlier
sizing against the kit's mismatch: with it dls_inv_1 and dls_nor2_1 no longer switched at ss on
that set.
