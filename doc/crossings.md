# Crossings

Each block's shortest bench, and the model bench with 200 draws, was run once outside CI at the
corners that the specification's ranges allow beyond the three locked ones. The command was

    make crossings JOBS=6

which runs every bench of `CROSSING_BENCHES` at every corner of `signoff/crossings/crossings.toml`
with `signoff sim` (with `MODEL_DRAWS=200`), prints all that each run printed, and fails if any
row is missed or not measured. The rows are those of `signoff/tamis.toml`, judged at each
crossing. The comparator, the detector and the delay are extracted; the other blocks are
schematics.

It ran in a clean clone of commit b1c464a after that commit's CI run, and took 20 min 52 s on
8 cores with nothing else running. It exited with an error, because the stretch row cal_gain
missed at every crossing and row leakage at ff_1v08_85, as listed below. No run failed to
measure.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_1v32_m20 | ss | 1.32 V | -20 C | wcs |
| ff_1v08_85 | ff | 1.08 V | 85 C | bcs |
| ss_1v08_85 | ss | 1.08 V | 85 C | wcs |
| ss_bcs_1v08_m20 | ss | 1.08 V | -20 C | bcs |
| ff_wcs_1v32_85 | ff | 1.32 V | 85 C | wcs |

## Model

| figure (row, limit) | ss_1v32_m20 | ff_1v08_85 | ss_1v08_85 | ss_bcs_1v08_m20 | ff_wcs_1v32_85 |
|---|---|---|---|---|---|
| sndr_cal_m3s_db (sndr_cal, at least 55) | 56.56 | 55.17 | 55.75 | 55.53 | 55.92 |
| sndr_uncal_m3s_db (sndr_uncal, at most 55) | 51.61 | 51.16 | 51.51 | 51.36 | 51.51 |
| cal_gain_db (cal_gain, stretch, at least 8) | **4.94** | **4.02** | **4.25** | **4.18** | **4.41** |
| sndr_true_m3s_db, each draw's true weights | 56.66 | 55.07 | 55.82 | 55.58 | 55.93 |

The worse of the two tones binds each SNDR figure, as in CI. The calibrated SNDR is met at
every crossing, most narrowly fast and hot at the low supply with fast passives (ff_1v08_85,
0.17 dB), where even each draw's true weights give 55.07 dB: the floor of quantization, kT/C at
85 C and the comparator's noise (0.38 mV there). The stretch row misses everywhere, as at the
locked corners (design notes, 'The stretch row cal_gain misses with about 4.9 dB').

## Switch, array, bridge node and drivers

| figure (row, limit) | ss_1v32_m20 | ff_1v08_85 | ss_1v08_85 | ss_bcs_1v08_m20 | ff_wcs_1v32_85 |
|---|---|---|---|---|---|
| sw_ron.ron_var_kohm (ron_variation, 13) | 0.80 | 1.15 | 1.60 | 2.15 | 0.71 |
| sw_ron.ileak_pa (reported) | 1.4 | 82.5 | 1.1 | 1.1 | 83.1 |
| sw_leak.residue_lsb (leakage, 0.25), 1.08 V and 1.32 V | 0.031, 0.032 | **0.277**, **0.308** | 0.043, 0.044 | 0.037, 0.037 | 0.163, 0.188 |
| sw_stress.vg_max_v (gate_stress, 1.65) | 1.55 | 1.29 | 1.36 | 1.38 | 1.50 |
| x_range.x_min_v (bridge_range, 0 or more) | 0.066 | 0.073 | 0.065 | 0.072 | 0.064 |
| drv_settle.tset_drv_ns (drv_settling, 20) | 0.99 | 1.14 | 1.79 | 1.38 | 1.00 |
| drv_settle.tset_drvcm_ns (drvcm_settling, 20) | 0.10 | 0.13 | 0.19 | 0.16 | 0.11 |
| cdac_weights: weight sum, internal LSB | 1140.5 | 1145.6 | 1140.3 | 1144.7 | 1141.7 |
| cdac_weights: full scale, mV differential | 874 | 852 | 873 | 852 | 874 |
| cdac_weights: least redundancy of d0 to d4, internal LSB | 14.11 | 13.94 | 14.14 | 14.03 | 13.99 |

The weight sums, full scales and redundancies were derived from each run's steps with
`tools/weights.py`'s own functions. The leakage row runs at both supplies wherever it applies,
so at each crossing it printed two figures. It misses at ff_1v08_85 as it does at ff_1v32_85
(row leakage in `signoff/pending`): fast transistors and fast passives at 85 C, where the
thin-oxide plate-side NMOS leaks most. With slow passives (ff_wcs_1v32_85) the same transistors
give 0.19 LSB. Every other row of the switch is met at every crossing, gate_stress most narrowly
at ss_1v32_m20 (1.55 V), and the least redundancy stays above the 13.49 LSB that the forced
error, the dither and the later decisions need.

## Comparator, delay and power-down

| figure (row, limit) | ss_1v32_m20 | ff_1v08_85 | ss_1v08_85 | ss_bcs_1v08_m20 | ff_wcs_1v32_85 |
|---|---|---|---|---|---|
| cmp_tdec.tdec_ns at -20 C and 85 C (cmp_tdec, 6) | 2.74, 3.09 | 2.77, 2.96 | 4.56, 4.78 | 4.35, 4.54 | 1.98, 2.23 |
| cmp_dr2.margin_ns (dr2_decision, 0 or more) | 10.4 | 3.36 | 3.62 | 0.97 | 6.43 |
| cmp_noise.vn_mv (cmp_noise, 0.8, goal 0.6) | 0.33 | 0.38 | 0.34 | 0.27 | 0.44 |
| pd.ipd_na (pd_current, stretch, 500) | 0.91 | 97.4 | 4.55 | 0.82 | 109.6 |
| dly_td.td_max_ns (delay_range, 28) | 23.4 | 13.2 | 22.5 | 21.7 | 14.8 |
| dly_td.step_efolds (td_step, 2) | 1.10 | 0.71 | 1.06 | 0.60 | 0.99 |

cmp_tdec runs at -20 C and 85 C wherever it applies, so at ss_1v08_85 it repeats the figures of
ss_1v08_m20. cmp_dr2 keeps d0's Td code of the slow corner at every crossing, so its margin is
widest where the comparator is fast; d0 decides within its Td at every crossing, most narrowly
with slow transistors and fast passives (0.97 ns). At that crossing the bench's ``meta19`` (the
detector's output 3 ns after the delayed edge, which no row judges) read 1, where a decision that
finished before the edge should leave it at 0; it reads 0 at the other crossings. This was not
traced further. Every row here is met at every crossing.
