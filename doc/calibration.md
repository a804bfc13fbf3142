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
trimmed windows and both sides' dither units. Every conversion goes through the estimator twin
(`model/estimator.py`) with the LFSR stepped sixteen times a conversion from its seed, target 7,
until the estimator disarms with cal_done or with a retrim. The sampled calibration of the same die runs beside it, and both sets of
weights then code one near-Nyquist record of that die.

You can run one corner from a finished bench run:

    python3 -m model.brute build/brute/tt_1v20_27/spec/model/tt_1v20_27/params.json

## Record

One run of `make brute` on commit dcf2872, with the bridge of two 1.2 um squares and the
zero-mean dither, took 14 min 0 s beside one other job on a shared 8-core machine and finished
the walk at every corner, with cal_done and no retrim in both calibrations. Estimates are in
output LSB.

| corner | E0 brute, sampled | E1 brute, sampled | E2 brute, sampled | E3 brute, sampled | E4 brute, sampled | largest difference |
|---|---|---|---|---|---|---|
| tt_1v20_27 | 486.0156, 486.0312 | 243.3281, 243.3438 | 121.1719, 121.1719 | 60.9688, 60.9688 | 30.4219, 30.4375 | 0.016 |
| ss_1v08_m20 | 485.6406, 486.0312 | 243.0938, 243.3125 | 121.0938, 121.1719 | 60.8906, 60.9688 | 30.4219, 30.4531 | 0.391 |
| ff_1v32_85 | 484.9375, 484.9844 | 242.9219, 242.9531 | 121.0312, 121.0625 | 60.9375, 60.9531 | 30.4688, 30.5156 | 0.047 |

| corner | windows d0 to d4, LSB | conversions | time at 1 MS/s, brute and sampled | CPU | SNDR of draw 0 at 497.8 kHz, nominal, brute, sampled |
|---|---|---|---|---|---|
| tt_1v20_27 | 1.122 1.590 0.748 0.970 0.796 | 16 657 623 | 16.7 s, 16.5 s | 130 s | 56.20, 56.94, 56.94 dB |
| ss_1v08_m20 | 1.231 0.985 0.726 0.818 1.241 | 17 783 339 | 17.8 s, 17.5 s | 144 s | 48.21, 48.35, 48.34 dB |
| ff_1v32_85 | 0.920 1.274 0.931 1.246 1.116 | 18 173 668 | 18.2 s, 18.0 s | 139 s | 55.34, 56.16, 56.14 dB |

At ss_1v08_m20 the brute force comes out below the sampled calibration at every target, by
0.03 to 0.08 LSB at E4 to E2 and by 0.39 LSB at E0, whose later sum carries the differences of
E1 to E4. Draw 1 at ss_1v08_m20 (`python3 -m model.brute` with `--die 1` on the same
`params.json`) gave the same pattern, 0.27 LSB at E0. A scratch script that was not kept ran
draw 0 at ss_1v08_m20 again with a one-sided dither of the same spread (P's unit at twice its
step, N's unit still) and found 0.25 LSB at E0, so the difference does not come from the
zero-mean dither. Its cause was not isolated. Both sets code the near-Nyquist record within
0.02 dB of each other.

## Earlier records

One run of `make brute` on commit e040f9c, with the comparator, detector and delay extracted
and every other block schematic, beside other jobs on an 8-core machine, took 12 min 3 s and
exited with an error. At every corner the brute force estimated d4 down to d1 and then asked
for a retrim at d0 after four forced decisions past the redundancy, as the sampled calibration
of the same die did. d0's estimate stays nominal, cal_done never rises and the code keeps the
nominal weights, so the three sets code the near-Nyquist record alike. The cause is the
unequal load of the two top plates (see the design notes, 'The comparator's inputs load the
two top plates unequally'). Estimates are in output LSB, as the controller holds them divided
by 64.

| corner | E1 brute, sampled | E2 brute, sampled | E3 brute, sampled | E4 brute, sampled | largest difference |
|---|---|---|---|---|---|
| tt_1v20_27 | 245.1875, 245.1094 | 122.1719, 122.1406 | 61.3906, 61.3750 | 30.6562, 30.6406 | 0.078 |
| ss_1v08_m20 | 244.5312, 244.5781 | 121.8281, 121.8438 | 61.2344, 61.2344 | 30.5781, 30.5938 | 0.047 |
| ff_1v32_85 | 244.2188, 244.1406 | 121.7500, 121.7031 | 61.2812, 61.2969 | 30.6562, 30.6562 | 0.078 |

| corner | windows d0 to d4, LSB | conversions to the retrim | time at 1 MS/s, brute and sampled | CPU | SNDR of draw 0 at 497.8 kHz |
|---|---|---|---|---|---|
| tt_1v20_27 | 1.248 0.575 0.832 1.079 0.886 | 14 526 503 | 14.5 s, 14.4 s | 114 s | 56.17 dB |
| ss_1v08_m20 | 1.368 1.094 0.806 0.908 1.378 | 10 102 218 | 10.1 s, 10.1 s | 91 s | 48.40 dB |
| ff_1v32_85 | 1.025 1.420 1.038 0.813 1.244 | 8 641 269 | 8.6 s, 8.6 s | 75 s | 55.25 dB |

An earlier version of the model (commit 1084d9d) took both sides' steps from one array on the
comparator's P input, so its sides were equal. One run of `make brute` on that commit finished
the walk at every corner, and the two calibrations agreed within 0.063 output LSB on E0 to E4:

| corner | E0 brute, sampled | largest difference over E0 to E4 | conversions | SNDR of draw 0, nominal, brute, sampled |
|---|---|---|---|---|
| tt_1v20_27 | 488.2969, 488.3438 | 0.047 | 22 737 972 | 56.07, 57.07, 57.14 dB |
| ss_1v08_m20 | 487.1875, 487.1875 | 0.016 | 18 092 394 | 48.33, 48.47, 48.49 dB |
| ff_1v32_85 | 487.1250, 487.0625 | 0.063 | 22 251 294 | 55.12, 56.61, 56.49 dB |

The two calibrations differ by a few times the 0.013 LSB that 4096 events a value leave to
chance. The sampled calibration leaves out the leakage before the armed decision and assumes
an even spread of residues across each window, and the brute force's inputs are uniform over
the full scale, so the two see slightly different residues at the armed decision.

These runs predate the capacitor that balances the two top plates. `make brute` was not run
again on the balanced design, so the stop at d0 recorded above describes the earlier array, and
the sampled calibration of the CI run of commit c9a3ca5 finished the walk on every draw.
