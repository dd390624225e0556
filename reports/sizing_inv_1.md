# Sizing of dls_inv_1

The header, pull-up and pull-down of dls_inv_1 are at the smallest size that the models and the
row allow, 0.42/0.15 um, with a single header finger. The footer is 0.66/0.15 um, drawn with its
gate along the row. At 0.42 um it held every locked row on the continuous model set, but on the
micro-binned set at ss it left the low output at 19.7% of VDD and the ON current at 0.151 fA
(reports/model_set_study.md). Every locked dls_inv_1 row now holds at tt_025C_0v40 and at
ss_025C_0v36 on both model sets, on the netlist that `signoff extract` writes from the generated
layout (design review R13).

| device | kind | W/L (um) |
| --- | --- | --- |
| MN header | nfet_01v8_lvt | 0.42/0.15 |
| MPU pull-up | pfet_01v8_hvt | 0.42/0.15 |
| MPD pull-down | nfet_01v8 | 0.42/0.15 |
| MP footer | pfet_01v8 | 0.66/0.15 |

## Figures on the extracted netlist

Both columns were made by `make all` followed by `signoff sim signoff/dls.toml dc_inv_1` on the
tree of commit 271a371, with the bench benches/dc_inv_1.sp (1600 s ramp each way, 400 s hold
before each sweep), on the continuous model set. The whole signoff run of the same tree gives the
same values for the spec rows.

| figure | tt_025C_0v40 | ss_025C_0v36 | locked limit |
| --- | --- | --- | --- |
| vdls_h_mv | 263.03 | 201.92 | |
| vdls_l_mv | 31.237 | 58.754 | at least 20 |
| window_mv | 231.79 | 143.17 | at least 50 |
| vdls_h_margin_mv | 136.97 | 158.08 | at least 20 |
| voh_pct | 99.483 | 95.365 | |
| vol_pct | 0.047 | 0.262 | |
| nm_low_mv | 31.047 | 57.812 | at least 15 |
| nm_high_mv | 134.90 | 141.39 | at least 50 |
| ion_fa (pull-up, the weaker edge) | 31.440 | 1.7322 | at least 10 (tt), 1 (ss) |
| pull-down current into Y at VDD/2 (fA) | 278.89 | 18.919 | |
| ioff_fa | 2.5750 | 2.5143 | at most 50 |

The tightest rows are ion at ss, 0.73 fA over its bound, and vdls_l at tt, 11.2 mV over its bound.
The A-low state draws the larger OFF current at both corners. The wiring adds 3.39 fF
(`signoff run`, pex item).

Halving the ramp rate (`--at ramp=3200` on the same commands, commit 2979ddb) moved vdls_h by 0.08 mV at tt and
0.45 mV at ss, and vdls_l by 0.10 mV at tt and 0.59 mV at ss, inside the bound that the bench's
header states.

## How the size was chosen

The table below is the first sizing, before the model-set study widened the footer. Candidates
were simulated on the schematic first, with ad, as, pd and ps set to 0.29 um of
diffusion beyond each gate. Each row below was made by setting the sizes in
cells/dls_inv_1.spice and running `signoff sim signoff/dls.toml dc_inv_1 --schematic --corner C`
at both corners. The committed schematic now carries the generator's own diffusion (0.285 and
0.265 um), which moves no threshold by more than 0.02 mV.

| candidate (W/L in um) | vdls_l_mv tt / ss | ion_fa tt / ss | all rows |
| --- | --- | --- | --- |
| all 0.42/0.15 (chosen) | 31.5 / 57.9 | 31.4 / 1.69 | hold |
| MPU 0.50/0.15 | 38.2 / 71.7 | 35.7 / 2.21 | hold |
| MPU 0.55/0.15 | 40.4 / 76.9 | 36.9 / 2.38 | hold |
| MPD 0.84/0.15 | no switching | | fail |
| MPD 0.42/0.25 | no switching | | fail |
| MPD 0.42/0.18 | 64.7 / 56.7 | 32.1 / 1.69 | hold |
| MPD 0.42/0.20 | 18 / not run | not run | fail at tt |
| MN 0.42/0.18 | 17.2 / 50.1 | 14.8 / 1.24 | fail at tt |
| MN 0.42/0.35 | 21.2 / 61.9 | 23.5 / 2.69 | hold |
| MN two fingers of 0.42/0.15 | 39.4 / 49.7 | 52.2 / 2.39 | hold |
| MP 0.84/0.15 | 32.0 / 56.2 | 31.5 / 1.69 | hold |
| MP 0.42/0.18 | 50.0 / 70.9 | 32.1 / 1.70 | hold |

The low threshold is set by the pull-down's leakage against the pull-up, and it falls steeply as
the pull-down grows: 0.42, 0.44, 0.46 and 0.48 um give 57.9, 39.3, 23.4 and 9.8 mV at ss, and
0.50 um no longer switches there. The pull-down's length behaves unevenly across the model's
length bins (0.16 to 0.20 um give 43, 54, 65, 39 and 18 mV at tt), so it stays at 0.15 um. A wider
pull-up raises both vdls_l and the ss ON current smoothly and is the first step if a later
layout loses margin; MPU 0.50/0.15 fits the present generator.

## Second measurement

`make second` runs benches/second.py, which simulates the extracted dls_inv_1 twice at each
corner with plain `ngspice -b`: the dc_inv_1 bench itself, and benches/dcsweep_inv_1.sp, which
sweeps A up from 0 and down from VDD in 0.5 mV steps. A sweep's threshold is taken where the
output jumps through VDD/2, and it counts only where the output bends into a fold before the
jump. The OFF current is the supply current at the first point of each sweep. The script fails
when a threshold is more than 5 mV from the bench's or the OFF current is outside 0.8 to 1.25
times the bench's, which catches a swapped edge or a factor of 2. On the tree of commit 271a371:

| figure | tt ramp | tt sweep | ss ramp | ss sweep |
| --- | --- | --- | --- | --- |
| vdls_h_mv | 263.0 | 262.8 | 201.9 | 200.8 |
| vdls_l_mv | 31.24 | 31.75 | 58.75 | 60.75 |
| ioff_fa | 2.575 | 2.590 | 2.514 | 2.531 |

The bench's figures under plain ngspice equal those of the signoff run. ioff_fa has not yet
been compared with signoff's own leakage figure, which signoff computes only in its arcs check
against a Liberty file. That comparison comes with the characterisation and stands in
`signoff/pending`.

The 0 C stretch point converges more slowly: halving the ramp there moves the ss thresholds by
2.5 and 3.8 mV on the extracted netlist (same commands with `--at ramp=3200`, commit 2979ddb), so
the 0 C stretch values are good to about 4 mV.
