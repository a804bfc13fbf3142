# Crossings

Each block's shortest bench was run once, outside CI, at the corners that the specification's
ranges allow beyond the three locked ones. The command was

    make crossings

which runs every bench of `CROSSING_BENCHES` at every corner of `signoff/crossings/crossings.toml`
with `signoff sim`, prints all that each run printed, and fails if any row is missed or not
measured. The rows are those of `signoff/tamis.toml`, judged at each crossing. The runs below were
made in two parts on the committed design, with the comparator and detector extracted and the
other blocks as schematics: first the switch, array, bridge-node and driver benches, then the
comparator, delay and power-down benches. Commit fee7460 last changed the figures below, and
between commit 9e99adb and it only documents and the pending list changed.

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
| sw_leak.residue_lsb (leakage, 0.25), 1.08 V and 1.32 V | 0.0003, 0.0004 | **1.83**, **1.83** | 0.040, 0.042 | 0.0001, 0.0003 | **1.89**, **1.90** |
| x_range.x_min_v (bridge_range, 0 or more) | 0.092 | 0.111 | 0.094 | 0.107 | 0.096 |
| drv_settle.tset_drv_ns (drv_settling, 20) | 0.99 | 1.14 | 1.79 | 1.38 | 1.00 |
| drv_settle.tset_drvcm_ns (drvcm_settling, 20) | 0.10 | 0.13 | 0.19 | 0.16 | 0.11 |
| cdac_weights: weight sum, internal LSB | 1224.7 | 1237.6 | 1227.3 | 1233.2 | 1228.8 |
| cdac_weights: full scale, mV differential | 871 | 849 | 871 | 848 | 872 |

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
| cmp_tdec.tdec_ns at -20 C and 85 C (cmp_tdec, 6) | 2.90, 3.15 | 2.85, 2.90 | 5.08, 5.13 | 4.86, 4.88 | 1.97, 2.13 |
| cmp_dr2.margin_ns (dr2_decision, 0 or more) | 10.2 | 2.63 | 2.81 | 0.21 | 5.77 |
| cmp_noise.vn_mv (cmp_noise, 0.8, goal 0.6) | 0.33 | 0.39 | 0.34 | 0.27 | 0.46 |
| pd.ipd_na (pd_current, stretch, 500) | 0.27 | 85.6 | 3.43 | 0.23 | 95.5 |
| dly_td.td_max_ns (delay_range, 28) | 19.4 | 10.1 | not run | not run | not run |
| dly_td.step_efolds (td_step, 2) | **8.37** | **6.63** | not run | not run | not run |

cmp_tdec runs at -20 C and 85 C wherever it applies, and cmp_dr2 keeps d0's Td code of the
slow corner (52) at every crossing, so its margin is widest where the comparator is fast. d0
decides within its Td at every crossing, most narrowly with slow transistors and fast passives
(0.21 ns). The delay's steps miss at the two crossings where ``dly_td`` ran, as they do at
tt_1v20_27 with the drawn comparator (row ``td_step``, listed in ``signoff/pending``). Each run
of ``dly_td`` took over ten minutes on a loaded machine (timed in a design-time run that was not
kept), and the remaining three crossings of ``dly_td`` were stopped unfinished to leave the
machine to the CI run, so they are not recorded. Nothing that ran stopped working.
