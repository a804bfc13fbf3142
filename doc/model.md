# Model

The Python model in `model/` converts as the circuit does: top-plate sampling on two split
arrays, monotonic switching, a comparator with an offset that follows the common mode, noise, a
metastable window at the armed decision, and the controller's own code and estimator
arithmetic. It takes every figure from block simulations that it runs at the corner it is asked
for, through signoff's header and netlists, so the transistors behind each figure are the ones
the other benches simulate (the comparator, detector and delay extracted, the rest schematic).
Every SNDR, DNL and INL figure it prints is an estimate of the model, not of the circuit.

## Running it

| command | what it does |
|---|---|
| `make cal SEEDS=500` | runs the model bench at tt_1v20_27, ss_1v08_m20 and ff_1v32_85 and prints mean minus 3 sigma SNDR, DNL and INL with and without calibration |
| `signoff sim signoff/tamis.toml model --corner C --samples 0 -j 1 --out build/sim/model` | the model bench at one corner, as CI runs it |
| `make brute` | one brute-force background calibration a corner, beside the sampled calibration of the same draw (see the document Calibration) |

The bench draws 500 dies unless you set `MODEL_DRAWS`, which `make cal` sets from `SEEDS`. Die n is
drawn from the seed `[2026, n]` alone, so a die keeps its mismatch whatever the number of draws.
The bench writes `params.json` (every block figure) and the decks and logs of its simulations
into its run folder, and exits with an error when a simulation fails or prints an unreadable
figure. It takes about 3.5 minutes a corner on one core, two and a half of them in the block
simulations.

## Block simulations

`model/blocks.py` runs five decks from `benches/` and reads the kit's mismatch.

| deck | simulates | gives the model |
|---|---|---|
| `model_cdac.sp` | both arrays with their switches, drivers and wire estimates and the comparator between them, sampled at 0.5 V, with capacitors falling one at a time as in conversions of inputs just above and just below zero, and short runs that sample 0.1 to 0.9 V | each side's steps of b0 to b9 and of its dither unit (from VCM, as its tamis_drvcm takes it) on its own top plate and on the other, each top plate's capacitance, and the level each side holds once its switch has opened |
| `model_cmp.sp` | the comparator with its loads, one evaluation a run | the threshold at 0.50, 0.28, 0.17, 0.12, 0.092, 0.079 and 0.056 V common mode (bisected to 8 uV), and the decision time at 10, 1 and 0.1 mV above the threshold at the five armed common modes |
| `model_noise.sp` | the comparator's input-referred noise, as `cmp_noise.sp` | a .noise estimate at 56 and 79 mV common mode, the larger of which the model uses for every decision |
| `model_dly.sp` | the delay with the detector, one code a cycle | Td of all 64 codes (0.2 ns time step, about 0.01 ns shorter than `dly_td` at tt_1v20_27) |
| `model_sw.sp` | 49 closed sampling switches in a transient from zero, each after a 100 ns hold | Ron from 0.02 to 0.98 V, with the gate's boost over the input |
| `model_leak.sp` | the sampling switch and the reset switch open, at DC | the static current into the top plate over a grid of input and plate voltages, and into the bridge node from VREF |

The two top plates float during the steps, as in the converter, so the deck sees the
coupling through the comparator's inputs and any difference between them. The unit's mismatch
comes from the section `cap_<corner>_mismatch` of the kit's `cornerCAP.lib`
named by the corner's CAP line: the cap_cmim model spreads each instance's area term by a
Gaussian factor scaled by 1/sqrt(area), which gives 0.87 % at 1.145 um square. The units of
each capacitor group and the bridge are counted in `tamis_cdac`'s netlist, so a change of the
array reaches the model. Every capacitor but the bridge must be one size with m=1. The
bridge's capacitors may be of their own size if they are all alike, and the bridge is then
given in units by the kit's nominal cap_cmim capacitance, CJ times the area plus CJSW times
the perimeter, with CJ (cap_carea) from the corner's CAP section and CJSW from the cmim_core
card. Two 1.2 um squares are 2.352 fF against the unit's 2.150 fF, a bridge of 2.188 Cu. Each
bridge capacitor draws its own mismatch from its own area (0.83 % at 1.2 um square).

`simulate(overrides)` replaces the supply (`vdd`, with `vddd` following it) and the temperature
for the comparator, noise and delay decks only. The array and the switch stay at the corner's
own supply and temperature.

## Conversion

A falling capacitor lowers its own top plate by its step and the other top plate by a small
share of it (0.8 % for b0 at tt_1v20_27). The internal LSB is the mean over both sides of
d9's differential step, the dummy's half unit on x (1.51 mV at tt_1v20_27 with the 1.2 um
bridge). A decision's weight is the mean of its two sides' differential steps over half an
LSB, so that each decision moves the residue by about half its weight. d10 switches nothing
and weighs 1.

Each side's array is solved by charge sharing between its top plate and x. The parasitics on
top and on x are set so that the nominal units give the bench's steps, and each group keeps the
small factor (0.3 % at most at tt_1v20_27) by which charge sharing misses its step, because the
real parasitics depend on the plate voltages. Mismatch is drawn unit by unit on both sides, and
the weights then follow from the same solution.

| effect | in the model |
|---|---|
| sampling | each top plate tracks its input with a lag (1 kOhm + Ron(V)) C, C being the top plate's capacitance with x held, so a moving input is sampled at a voltage-dependent time, and then holds it plus the level its switch adds on opening, interpolated in the bench's five inputs |
| kT/C | sqrt(kT / Ctop) on each top plate at the corner's temperature, Ctop as the bench measures it on that side |
| comparator | decides on P less N less its threshold at the decision's actual common mode, with Gaussian noise of the .noise estimate |
| hold leakage | the tabulated currents charge both top plates and bridge nodes in each half cycle, with the input as it is at that time |
| META | at the armed decision only, when the comparator's input is within the half window, and the decision is then the LFSR's forced value |
| dither | a forced decision lowers P's dither unit when its dither bit is 1 and N's when it is 0, each by its own bench step on its top plate, on x and on the other top plate, so the dither is zero-mean (about 0.49 LSB either way at tt_1v20_27) |
| code | the controller's arithmetic on W0 to W10 from `rtl/tamis_weights.svh`, or on C0 to C4 after calibration |

The window of decision j is the range of inputs whose decision time exceeds its Td. The decision
time is taken as straight in log(input) between the bench's 10, 1 and 0.1 mV points and along
the end segments beyond them. `timing.trim(params)` picks, at each armed decision, the code
whose window is nearest 1 LSB in ratio among those between 0.3 and 5 LSB.

## Calibration

A brute-force calibration needs tens of millions of conversions a die, so the bench samples it.
For each target from d4 down to d0, every event is drawn directly: the earlier decisions at
random, the comparator's input evenly across the window with its noise independent of it, the
LFSR's state a random number of conversions after the last event (from the event rate at that
threshold), and then decisions j+1 to d10 with noise, offsets, leakage and the dither. L and the
estimate use the estimator's arithmetic, 4096 events of each forced value, and the estimator's
set E(j+1) to E4. A conversion whose later decisions are all equal is dropped. Four drops, or a
gap of more than 65536 conversions, raise retrim, and that die keeps the nominal weights. The
time each target takes at 1 MS/s follows from the same gaps, for an input spread evenly over the
full scale.

## Figures of the bench

| figure | meaning |
|---|---|
| sndr_cal_m3s_db, sndr_uncal_m3s_db | mean minus 3 sigma over the draws of the worse of two coherent sines at -0.5 dBFS of the array's full scale (2.7 kHz and 497.8 kHz, 4096 samples), with the calibrated and the nominal weights |
| cal_gain_db | their difference |
| sndr_{cal,uncal}_{low,nyquist}_m3s_db | each tone alone |
| dnl_{cal,uncal}_lsb, inl_{cal,uncal}_lsb | largest magnitude over the draws, from a noise-free ramp of 16 points an output LSB, end codes left out, INL against the end-point line |
| td_code_dj, window_dj_lsb | the trimmed Td code and its window |
| retrim_draws, cal_time_mean_s | draws whose calibration asked for a retrim, and the mean calibration time at 1 MS/s |

## Results

With the bootstrapped sampling switch and the comparator's equal input wiring, the whole CI run
of commit b1c464a (`.ci/run` in a clean clone, model bench ``model`` at each corner, 500 draws,
block simulations with the comparator, detector and delay extracted and every other block
schematic) gave the figures below. The calibrated row is met at every corner. No draw asked for
a retrim.

| figure | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|
| sndr_cal_m3s_db (at least 55) | 55.91 | 55.97 | 55.57 |
| sndr_uncal_m3s_db (at most 55) | 51.11 | 51.11 | 51.08 |
| cal_gain_db (stretch, at least 8) | **4.81** | **4.87** | **4.49** |
| sndr_true_m3s_db, each draw's true weights | 55.99 | 56.07 | 55.55 |
| bench time in CI, block simulations and all | 147 s | 290 s | 296 s |

The calibration reaches the ceiling that the noise leaves: the true weights give no more than
0.1 dB above the calibrated figure at any corner (design notes, 'The stretch row cal_gain
misses with about 4.9 dB'). The model's block decks run side by side and its draws a chunk of
50 a process, with the same figures as one at a time (``tests/test_model_bench.py``).

With its noise off, the model's codes of the six static inputs from -0.8 to +0.8 V differ from
those of the whole converter on transistors by at most one code (bench ``agree``, same run):

| corner | model | transistors |
|---|---|---|
| tt_1v20_27 | 39 224 408 593 776 961 | 40 224 409 593 776 960 |
| ss_1v08_m20 | 43 226 409 592 774 957 | 44 226 409 592 774 957 |
| ff_1v32_85 | 36 221 408 594 780 966 | 37 222 409 593 779 965 |

The tables below are from earlier designs.

The whole CI run of commit c9a3ca5 (`.ci/run` in a clean clone, model bench ``model`` at each
corner, 500 draws, block simulations with the comparator, detector and delay extracted and
every other block schematic) gave the figures below. The calibrated row misses only at
ss_1v08_m20.

| figure | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|
| sndr_cal_m3s_db (at least 55) | 56.89 | **48.28** | 55.98 |
| sndr_uncal_m3s_db (at most 55) | 51.71 | 47.19 | 51.63 |
| cal_gain_db (stretch, at least 8) | **5.18** | **1.09** | **4.35** |
| calibrated, 2.7 kHz and 497.8 kHz tones alone (dB) | 56.97, 56.88 | 57.28, 48.28 | 56.06, 55.97 |
| draws whose calibration asked for a retrim | 0 | 0 | 0 |
| DNL and INL of the worst draw, uncalibrated (LSB) | 1.92, 2.16 | 2.28, 2.30 | 1.42, 2.37 |
| DNL and INL of the worst draw, calibrated (LSB) | 0.98, 1.23 | 0.95, 1.27 | 1.23, 1.26 |
| windows d0 to d4 (LSB) | 1.25 0.58 0.83 1.08 0.89 | 1.37 1.09 0.81 0.91 1.38 | 1.03 1.42 1.04 0.81 1.24 |
| mean calibration time at 1 MS/s | 22.5 s | 17.5 s | 18.6 s |
| comparator noise, .noise estimate | 0.352 mV | 0.276 mV | 0.441 mV |
| bench time in CI | 206 s | 310 s | 325 s |

At ss_1v08_m20 the near-Nyquist tone is limited by the sampling switch's Ron (design notes,
'The sampling switch distorts a near-Nyquist tone at ss'), while the low tone calibrates to
57.3 dB. The uncalibrated converter misses 55 dB at every corner, as the specification asks of
the unit.

The bridge of two 1.2 um squares, the PMOS-only reset on x and the zero-mean dither came after
that CI run. On commit dcf2872 the model bench ran at each corner alone, with the same
block simulations and 500 draws (`MODEL_DRAWS=500 signoff sim signoff/tamis.toml model
--corner C --samples 0 -j 1`, one corner at a time on a shared 8-core machine). No draw asked
for a retrim, and the calibrated row still misses only at ss_1v08_m20. The whole CI run of
commit ea0c340 gave the same sndr_cal_m3s_db, sndr_uncal_m3s_db and cal_gain_db at every corner,
and the same two tones.

| figure | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|
| sndr_cal_m3s_db (at least 55) | 56.62 | **48.22** | 55.78 |
| sndr_uncal_m3s_db (at most 55) | 51.73 | 47.16 | 51.61 |
| cal_gain_db (stretch, at least 8) | **4.89** | **1.06** | **4.17** |
| calibrated, 2.7 kHz and 497.8 kHz tones alone (dB) | 56.67, 56.61 | 56.97, 48.22 | 55.85, 55.77 |
| draws whose calibration asked for a retrim | 0 | 0 | 0 |
| DNL and INL of the worst draw, uncalibrated (LSB) | 2.17, 2.23 | 2.60, 2.35 | 1.80, 2.42 |
| DNL and INL of the worst draw, calibrated (LSB) | 1.22, 1.33 | 1.14, 1.29 | 1.49, 1.35 |
| windows d0 to d4 (LSB) | 1.12 1.59 0.75 0.97 0.80 | 1.23 0.98 0.73 0.82 1.24 | 0.92 1.27 0.93 1.25 1.12 |
| mean calibration time at 1 MS/s | 16.4 s | 17.6 s | 18.0 s |
| bridge from the kit's cap_cmim (Cu) | 2.188 | 2.189 | 2.187 |
| dither step of P's and N's unit (LSB) | 0.486, 0.486 | 0.487, 0.486 | 0.484, 0.487 |
| bench time | 193 s | 205 s | 200 s |

An earlier run of `make cal SEEDS=500` on commit 0c5c082, before TN was balanced, calibrated no
draw: the N side's d0 step outgrew the P side's later decisions, and every draw asked for a
retrim at d0 (design notes, 'The comparator's inputs load the two top plates unequally').

The bench also prints its hold leakage in the terms of bench ``sw_leak`` (model/hold.py): the
nominal die converts each of sw_leak's inputs (0.3, 0.6, 0.75 and 0.88 V, either sign) without
leakage, then again with it and the same decisions, and the change of the differential top
plate over sw_leak's hold of 843.75 ns, in its LSB of 1.47 mV, is ``leak_residue_lsb_*``, the
larger sign at each input. At ff_1v32_85, 1.32 V:

| input | model, LSB | sw_leak, LSB |
|---|---|---|
| 0.30 V | 0.036 | 0.049 |
| 0.60 V | 0.064 | 0.082 |
| 0.75 V | 0.027 | 0.041 |
| 0.88 V | 0.371 | 0.311 |

Both columns come from the clean-clone CI run of commit b1c464a (model bench ``model`` and
schematic bench ``sw_leak`` at ff_1v32_85, 1.32 V). The model is within 20 % of the bench only
at 0.88 V (+19 %), the input that binds row ``leakage``.
At 0.3 V the bench's residues have one sign for both polarities (-0.049 and -0.036 LSB), which
leakage of two mirrored sides cannot make, since each polarity's P side stands where the other's
N side does; the model has no term for it, and ``model_leakage`` stays in ``signoff/pending``.

## Interface

| call | returns |
|---|---|
| `model.blocks.simulate(overrides=None, folder=None)` | `Parameters` from the block simulations of the run that `SIGNOFF_*` describes, also written to `params.json` in folder (the run's own by default), about 2 minutes a call |
| `model.converter.convert(params, vin_volts, weights=None, noise=True, rng=None, code_weights=None)` | codes of static differential inputs in volts (or of a `Sine`), on the nominal die or a drawn `Die` |
| `model.converter.decide(residue_lsb, internal_weights, armed=None, window_lsb=0.0, forced_value=None, dither_lsb=0.0, offset_lsb=0.0)` | one noise-free conversion in internal LSB: the decisions and META |
| `model.timing.window_lsb(params, decision, td_code)` | the window of an armed decision at a Td code |
| `model.timing.trim(params)` | the Td code of each armed decision |

## What the model leaves out

The signal-dependent instant at which the switches open, incomplete settling of the plates
and references, and the comparator's kickback while it evaluates are not modelled. The steps
are taken near mid-scale, and their change with the plate voltages elsewhere is left out
beyond one fixed factor each. The
comparator's thresholds are those of the nominal device, without its mismatch, and its noise at
the armed decisions' common modes is taken equal to the larger of the 56 mV and 79 mV figures.
The window is taken against the decision time at Q, as `dly_td` takes it, and not against the
detector's own capture. The sampled calibration starts each event at decision j and so leaves
out the leakage before it, and assumes inputs spread evenly over the full scale. The LSB array
(d5 to d9) keeps its nominal weights.
