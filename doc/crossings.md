# Crossings

Each block's shortest bench was run once, outside CI, at the corners that the specification's
ranges allow beyond the three locked ones. The command was

    make crossings

which runs every bench of `CROSSING_BENCHES` at every corner of `signoff/crossings/crossings.toml`
with `signoff sim`, prints all that each run printed, and fails if any row is missed or not
measured. The rows are those of `signoff/tamis.toml`, judged at each crossing. The run below was
made once, in a clean clone of commit 7d1605e after its CI run, with the comparator, the detector
and the delay extracted and the other blocks as schematics. It took 17 min 54 s with `JOBS=6` on 8
cores, with `make tran` and two runs of `pd` beside it. `make crossings` exited with an error,
because four runs missed a row, as listed below.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_1v32_m20 | ss | 1.32 V | -20 C | wcs |
| ff_1v08_85 | ff | 1.08 V | 85 C | bcs |
| ss_1v08_85 | ss | 1.08 V | 85 C | wcs |
| ss_bcs_1v08_m20 | ss | 1.08 V | -20 C | bcs |
| ff_wcs_1v32_85 | ff | 1.32 V | 85 C | wcs |

## Switch, array, bridge node and drivers

| figure (row, limit) | ss_1v32_m20 | ff_1v08_85 | ss_1v08_85 | ss_bcs_1v08_m20 | ff_wcs_1v32_85 |
|---|---|---|---|---|---|
| sw_ron.ron_var_kohm (ron_variation, 13) | 11.6 | 7.6 | **23.5** | **57.3** | 4.5 |
| sw_ron.ileak_pa at 85 C (reported) | 15 | 421 | 14 | 14 | 415 |
| sw_leak.residue_lsb (leakage, 0.25), 1.08 V and 1.32 V | 0.0002, 0.0004 | **1.83**, **1.83** | 0.042, 0.040 | 0.0001, 0.0003 | **1.89**, **1.90** |
| x_range.x_min_v (bridge_range, 0 or more) | 0.092 | 0.111 | 0.094 | 0.108 | 0.096 |
| drv_settle.tset_drv_ns (drv_settling, 20) | 0.99 | 1.14 | 1.79 | 1.38 | 1.00 |
| drv_settle.tset_drvcm_ns (drvcm_settling, 20) | 0.10 | 0.13 | 0.19 | 0.16 | 0.11 |
| cdac_weights: weight sum, internal LSB | 1224.7 | 1237.8 | 1227.3 | 1233.2 | 1228.8 |
| cdac_weights: full scale, mV differential | 871 | 849 | 870 | 848 | 872 |

The weight sums and full scales were derived from each run's steps with `tools/weights.py`'s own
functions. The leakage row runs at both supplies wherever it applies, so at each crossing it
printed two figures.

Two rows miss at crossings, both already open at the locked corners and listed in
`signoff/pending`. The switch's Ron variation misses at slow and cold (ss_bcs_1v08_m20, as at
ss_1v08_m20) and at slow and hot at the low supply (ss_1v08_85). The hold leakage misses wherever
the transistors are fast and hot. Nothing stopped working.

## Comparator, delay and power-down

| figure (row, limit) | ss_1v32_m20 | ff_1v08_85 | ss_1v08_85 | ss_bcs_1v08_m20 | ff_wcs_1v32_85 |
|---|---|---|---|---|---|
| cmp_tdec.tdec_ns at -20 C and 85 C (cmp_tdec, 6) | 2.73, 3.07 | 2.76, 2.94 | 4.54, 4.75 | 4.32, 4.51 | 1.96, 2.21 |
| cmp_dr2.margin_ns (dr2_decision, 0 or more) | 10.5 | 3.39 | 3.67 | 1.03 | 6.44 |
| cmp_noise.vn_mv (cmp_noise, 0.8, goal 0.6) | 0.34 | 0.39 | 0.34 | 0.27 | 0.44 |
| pd.ipd_na (pd_current, stretch, 500) | 0.88 | 85.8 | 4.41 | 0.81 | 95.8 |
| dly_td.td_max_ns (delay_range, 28) | 23.4 | 13.2 | 22.5 | 21.7 | 14.8 |
| dly_td.step_efolds (td_step, 2) | 1.11 | 0.98 | 1.07 | 1.53 | 1.01 |

cmp_tdec runs at -20 C and 85 C wherever it applies, so at ss_1v08_85 it repeats the figures of
ss_1v08_m20. cmp_dr2 keeps d0's Td code of the slow corner (55) at every crossing, so its margin
is widest where the comparator is fast. d0 decides within its Td at every crossing, most
narrowly with slow transistors and fast passives (1.03 ns). At that crossing the bench's
``meta19`` (the detector's output 3 ns after the delayed edge, which no row judges) read 1,
where a decision that finished before the edge should leave it at 0. It reads 0 at the other
crossings and at ss_1v08_m20 in the CI run. This was not traced further. The delay's steps meet
``td_step`` at every crossing, and its longest Td meets ``delay_range``. Nothing stopped
working.
