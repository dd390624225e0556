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
| MPD1, MPD2 pull-down, two gates in series | nfet_01v8 | 0.42/0.175 each |
| MP footer | pfet_01v8 | 0.66/0.15 |

## Figures on the extracted netlist

Both columns come from `signoff sim signoff/dls.toml dc_inv_1 --corner C` on the tree of commit
8c601cb, with the bench benches/dc_inv_1.sp (1600 s ramp each way, 400 s hold before each
sweep), on the continuous model set.

| figure | tt_025C_0v40 | ss_025C_0v36 | locked limit |
| --- | --- | --- | --- |
| vdls_h_mv | 304.98 | 237.16 |  |
| vdls_l_mv | 81.384 | 139.79 | at least 20 |
| window_mv | 223.60 | 97.363 | at least 50 |
| vdls_h_margin_mv | 95.016 | 122.84 | at least 20 |
| voh_pct | 99.454 | 95.668 |  |
| vol_pct | 0.049284 | 0.27395 |  |
| nm_low_mv | 81.187 | 138.81 | at least 15 |
| nm_high_mv | 92.833 | 107.25 | at least 50 |
| ion_fa (pull-up, the weaker edge) | 37.019 | 2.3586 | at least 10 (tt), 1 (ss) |
| pull-down current into Y at VDD/2 (fA) | 161.69 | 6.0133 | |
| ioff_fa | 2.6596 | 2.5300 | at most 50 |

The tightest row is ion at ss, 1.36 fA over its bound. The A-low state draws the larger OFF
current at both corners.

## How the size was chosen

A rising edge starts with Y at ground, so the header's gate is at 0 V and the header and the
pull-up pass only subthreshold current, while the off pull-down leaks into p_ftr and through
the footer. A falling edge is the mirror: the footer's gate is at VDD and the off pull-up leaks
against the footer path. With one 0.42/0.175 um pull-down gate the header path outweighed the
pull-down's leakage at the median, and the pull-down's mismatch overturned that in the tail.
A single gate longer than 0.175 um is no cure: the nfet's threshold falls again beyond about
0.18 um and it leaks more (in an earlier run a single 0.20 um pull-down failed 9 of 40 samples
at tt). Two 0.175 um gates in series keep the short gate's threshold, and the off stack leaks
less than one gate, with a narrower spread: in the runs below the least rising drive went from
-8.99 to 1.33 fA. The gates stay 0.42 um wide, since a wider stack leaks more than it adds to
the falling edge (two 0.50 um gates failed 43 of 600 samples).

The candidates below were run with `signoff sim signoff/dls.toml mismatch_inv_1 --schematic
--samples N --corner C` on edited copies of the schematic, seeds 1 to N. Those runs are not
kept in the project. A failing sample is counted once, whichever edge fails. The drives are
the least current towards the new rail over the forced sweep of any sample, rising and falling.

| header | pull-up | pull-down | failing samples at tt | least rising, falling drive at tt (fA) |
| --- | --- | --- | --- | --- |
| 0.43/0.15 | 0.50/0.15 hvt | one 0.42/0.175 | 15 of 600 | -8.99, 0.83 |
| 0.43/0.15 | 0.50/0.15 hvt | two 0.42/0.175 (chosen) | 0 of 600 | 1.33, 0.05 |
| 0.86/0.15 | 0.50/0.15 hvt | two 0.42/0.175 | 1 of 600 | 2.00, -0.11 |
| 0.43/0.15 | 0.50/0.175 hvt | two 0.42/0.175 | 0 of 600 | 0.21, 1.39 |
| 0.43/0.15 | 0.50/0.15 hvt | two 0.50/0.175 | 43 of 600 | -7.40, 5.53 |
| 0.43/0.15 | 0.50/0.15 hvt | two 0.55/0.175 | 181 of 600 | -17.0, 10.5 |

The chosen sizes failed none of 300 samples at ss on the schematic either (least drives 0.116
and 0.301 fA). In these runs a wider header strengthened the rising edge and weakened the
falling one, and a longer pull-up traded the same way.

On the extracted netlist of commit 8c601cb, `signoff sim signoff/dls.toml mismatch_inv_1
--samples N --corner C` fails none of 1000 samples at tt and none of 300 at ss. The least
rising and falling drives are 0.800 and 1.016 fA at tt and 0.103 and 0.285 fA at ss.

## Second measurement

`make second` runs benches/second.py, which simulates the extracted dls_inv_1 twice at each
corner with plain `ngspice -b`: the dc_inv_1 bench itself, and benches/dcsweep_inv_1.sp, which
sweeps A up from 0 and down from VDD in 0.5 mV steps. A sweep's threshold is taken where the
output jumps through VDD/2, and it counts only where the output bends into a fold before the
jump. The OFF current is the supply current at the first point of each sweep. The script fails
when a threshold is more than 5 mV from the bench's or the OFF current is outside 0.8 to 1.25
times the bench's, which catches a swapped edge or a factor of 2. On the tree of commit 8c601cb:

| figure | tt ramp | tt sweep | ss ramp | ss sweep |
| --- | --- | --- | --- | --- |
| vdls_h_mv | 305.0 | 304.7 | 237.2 | 235.8 |
| vdls_l_mv | 81.38 | 81.75 | 139.8 | 142.2 |
| ioff_fa | 2.660 | 2.683 | 2.530 | 2.536 |

The bench's figures under plain ngspice equal those of the signoff run. tests/char compares
the Liberty's leakage with A low against ioff_fa (2.671 against 2.660 fA at tt in `make
char-test` on 8c601cb), and signoff's arcs check compares the Liberty's leakage with its own
simulation of each state.

The 0 C stretch point converges more slowly: halving the ramp there moves the ss thresholds by
2.5 and 3.8 mV on the extracted netlist (same commands with `--at ramp=3200`, commit 2979ddb), so
the 0 C stretch values are good to about 4 mV.
