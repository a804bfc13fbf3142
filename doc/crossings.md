# Crossings

Each block's shortest bench was run once, outside CI, at the corners that the specification's
ranges allow beyond the three locked ones. The command was

    make crossings

which runs every bench of `CROSSING_BENCHES` at every corner of `signoff/crossings/crossings.toml`
with `signoff sim`, prints all that each run printed, and fails if any row is missed or not
measured. The rows are those of `signoff/tamis.toml`, judged at each crossing. The runs below were
made in two parts on the committed design, with the comparator and detector extracted and the
other blocks as schematics: first the switch, array, bridge-node and driver benches, then the
comparator, delay and power-down benches.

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
