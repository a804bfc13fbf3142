# Calibration

TAMIS estimates the weights of d4 down to d0 in the background, from the conversions that META
forces at the armed decision. The model bench cannot afford that for 500 draws, so it samples
each event directly at the armed decision (see the document Model, section Calibration). The
brute-force calibration below checks the sampled one on one die a corner.

## Brute force

`make brute` runs the model bench at each corner with two draws, for its block simulations and
its `params.json`, and then `python3 -m model.brute` on draw 0, the first die of every model
run. The brute force converts a new input every microsecond, uniform over the array's full scale
and held while it converts, with kT/C, the comparator's noise and thresholds, hold leakage, the
trimmed windows and the dither unit. Every conversion goes through the estimator twin
(`model/estimator.py`) with the LFSR stepped sixteen times a conversion from its seed, target 7,
until cal_done rises. The sampled calibration of the same die runs beside it, and both sets of
weights then code one near-Nyquist record of that die.

You can run one corner from a finished bench run:

    python3 -m model.brute build/brute/tt_1v20_27/spec/model/tt_1v20_27/params.json

## Record

One run of `make brute` on commit 3d4c5a0 of the model branch, with the comparator, detector and
delay extracted and every other block schematic, beside other jobs on an 8-core machine. It took
14 min 17 s, and each corner finished with cal_done and without a retrim. Estimates are in output
LSB, as the controller holds them divided by 64.

| corner | E0 brute, sampled | E1 brute, sampled | E2 brute, sampled | E3 brute, sampled | E4 brute, sampled | largest difference |
|---|---|---|---|---|---|---|
| tt_1v20_27 | 488.2969, 488.3438 | 244.5938, 244.5938 | 121.8594, 121.8750 | 61.4219, 61.4219 | 30.6719, 30.6719 | 0.047 |
| ss_1v08_m20 | 487.1875, 487.1875 | 244.0469, 244.0312 | 121.5469, 121.5469 | 61.1719, 61.1562 | 30.5469, 30.5469 | 0.016 |
| ff_1v32_85 | 487.1250, 487.0625 | 244.2344, 244.2031 | 122.3438, 122.3125 | 61.5312, 61.5156 | 30.7031, 30.7031 | 0.063 |

| corner | windows d0 to d4, LSB | conversions | time at 1 MS/s, brute and sampled | CPU | SNDR nominal, brute, sampled (497.8 kHz, dB) |
|---|---|---|---|---|---|
| tt_1v20_27 | 1.273 0.586 0.849 1.101 0.903 | 22 737 972 | 22.7 s, 22.5 s | 183 s | 56.07, 57.07, 57.14 |
| ss_1v08_m20 | 1.391 1.113 0.820 0.924 0.714 | 18 092 394 | 18.1 s, 18.1 s | 144 s | 48.33, 48.47, 48.49 |
| ff_1v32_85 | 1.047 0.710 1.059 0.830 1.270 | 22 251 294 | 22.3 s, 22.6 s | 164 s | 55.12, 56.61, 56.49 |

The two calibrations agree within 0.063 output LSB, a few times the 0.013 LSB that 4096 events a
value leave to chance. The sampled calibration leaves out the leakage before the armed decision,
which is largest at ff_1v32_85, where the difference is largest too. The SNDR of one record of
draw 0 does not move by more than 0.13 dB between the two sets. At ss_1v08_m20 the record stays
near 48.4 dB with either set, because the sampling switch's distortion of the near-Nyquist tone
is not a weight error (see the design notes, 'The calibrated SNDR misses 55 dB at ss near
Nyquist').
