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
figure. It takes about 3 minutes a corner on one core, two of them in the block simulations.

## Block simulations

`model/blocks.py` runs five decks from `benches/` and reads the kit's mismatch.

| deck | simulates | gives the model |
|---|---|---|
| `model_cdac.sp` | one side's array with its switches, drivers and comparator, grounding b0 to b9 and the dither unit in turn from a 0.94 V sample (as `cdac_weights.sp`) | the top-plate steps and capacitance, from which the parasitics, the weights and the internal LSB follow |
| `model_cmp.sp` | the comparator with its loads, one evaluation a run | the threshold at 0.50, 0.28, 0.17, 0.12, 0.092, 0.079 and 0.056 V common mode (bisected to 8 uV), and the decision time at 10, 1 and 0.1 mV above the threshold at the five armed common modes |
| `model_noise.sp` | the comparator's input-referred noise, as `cmp_noise.sp` | a .noise estimate at 56 and 79 mV common mode, the larger of which the model uses for every decision |
| `model_dly.sp` | the delay with the detector, one code a cycle | Td of all 64 codes (0.2 ns time step, about 0.01 ns shorter than `dly_td` at tt_1v20_27) |
| `model_sw.sp` | the sampling switch closed and open, the reset switch open | Ron from 0.02 to 0.98 V, and the static current into the top plate over a grid of input and plate voltages and into the bridge node from VREF |

The unit's mismatch comes from the section `cap_<corner>_mismatch` of the kit's `cornerCAP.lib`
named by the corner's CAP line: the cap_cmim model spreads each instance's area term by a
Gaussian factor scaled by 1/sqrt(area), which gives 0.87 % at 1.145 um square. The units of
each capacitor group and the bridge are counted in `tamis_cdac`'s netlist, so a change of the
array reaches the model.

`simulate(overrides)` replaces the supply (`vdd`, with `vddd` following it) and the temperature
for the comparator, noise and delay decks only. The array and the switch stay at the corner's
own supply and temperature.

## Conversion

The internal LSB is the bench's step of b9, the dummy's half unit on x (1.33 mV at tt_1v20_27).
A decision whose capacitor has top-plate step s has the weight w = 2 s / LSB, and moves the
differential residue by w / 2, down on the side it finds higher. d10 switches nothing and
weighs 1.

Each side's array is solved by charge sharing between the top plate and x. The parasitics on
top and on x are set so that the nominal units give the bench's steps, and each group keeps the
small factor (0.3 % at most at tt_1v20_27) by which charge sharing misses its step, because the
real parasitics depend on the plate voltages. Mismatch is drawn unit by unit on both sides, and
the weights then follow from the same solution.

| effect | in the model |
|---|---|
| sampling | each top plate tracks its input with a lag (1 kOhm + Ron(V)) C, C being the top plate's capacitance with x held, so a moving input is sampled at a voltage-dependent time |
| kT/C | sqrt(kT / Ctop) on each top plate at the corner's temperature, Ctop as the bench measures it |
| comparator | decides on P less N less its threshold at the decision's actual common mode, with Gaussian noise of the .noise estimate |
| hold leakage | the tabulated currents charge both top plates and bridge nodes in each half cycle, with the input as it is at that time |
| META | at the armed decision only, when the comparator's input is within the half window, and the decision is then the LFSR's forced value |
| dither | when a forced decision has its dither bit set, the P side's dither unit lowers XP by its bench step |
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

One run of `make cal SEEDS=500` (model, from block simulations with the comparator, detector and
delay extracted and every other block schematic, 500 draws a corner) gave the figures below.
It exits with an error, because row ``sndr_cal`` misses at ss_1v08_m20 and the stretch row
``cal_gain`` misses at every corner.

| figure | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|
| sndr_cal_m3s_db (at least 55) | 56.84 | **48.32** | 56.04 |
| sndr_uncal_m3s_db (at most 55) | 51.70 | 47.31 | 49.71 |
| cal_gain_db (stretch, at least 8) | **5.13** | **1.02** | **6.34** |
| calibrated, 2.7 kHz tone alone | 56.90 | 57.47 | 56.02 |
| calibrated, 497.8 kHz tone alone | 56.82 | 48.32 | 56.10 |
| DNL, worst draw, uncalibrated and calibrated (LSB) | 2.13, 0.94 | 2.13, 0.93 | 1.69, 1.18 |
| INL, worst draw, uncalibrated and calibrated (LSB) | 2.25, 1.01 | 2.22, 0.97 | 2.81, 1.50 |
| windows d0 to d4 (LSB) | 1.27 0.59 0.85 1.10 0.90 | 1.39 1.11 0.82 0.92 0.71 | 1.05 0.71 1.06 0.83 1.27 |
| mean calibration time at 1 MS/s | 22.6 s | 18.0 s | 22.5 s |
| comparator noise, .noise estimate | 0.352 mV | 0.276 mV | 0.441 mV |
| bench time | 174 s | 174 s | 183 s |

The uncalibrated converter misses 55 dB at every corner, as the specification asks of the unit.
At ss_1v08_m20 the near-Nyquist tone sets the figure through the sampling switch's Ron (see the
design notes, 'The calibrated SNDR misses 55 dB at ss near Nyquist'). Even calibrated, the DNL
reaches about 0.9 LSB, because the internal steps of 1.33 mV are coded into output LSB 1.3
times as wide and the LSB array keeps its mismatch. At ff_1v32_85 the hold leakage adds up to
2.8 LSB of INL before calibration. The model's leakage is close to bench ``sw_leak``. For a
-0.75 V input at ff_1v32_85 it moves the differential residue by 2.0 mV by d10, or 2.5 mV over
a hold of 843.75 ns in proportion, where ``sw_leak`` gave 1.87 LSB of 1.47 mV (2.75 mV) at 1.32 V
in the CI run of commit 7d1605e, before the dither unit was added.

## Interface

| call | returns |
|---|---|
| `model.blocks.simulate(overrides=None)` | `Parameters` from the block simulations of the run that `SIGNOFF_*` describes, also written to `params.json` |
| `model.converter.convert(params, vin_volts, weights=None, noise=True, rng=None, code_weights=None)` | codes of static differential inputs in volts (or of a `Sine`), on the nominal die or a drawn `Die` |
| `model.converter.decide(residue_lsb, internal_weights, armed=None, window_lsb=0.0, forced_value=None, dither_lsb=0.0, offset_lsb=0.0)` | one noise-free conversion in internal LSB: the decisions and META |
| `model.timing.window_lsb(params, decision, td_code)` | the window of an armed decision at a Td code |
| `model.timing.trim(params)` | the Td code of each armed decision |

## What the model leaves out

The switches' charge injection and the signal-dependent instant at which they open, incomplete
settling of the plates and references, and the comparator's kickback are not modelled. The
comparator's thresholds are those of the nominal device, without its mismatch, and its noise at
the armed decisions' common modes is taken equal to the larger of the 56 mV and 79 mV figures.
The window is taken against the decision time at Q, as `dly_td` takes it, and not against the
detector's own capture. The sampled calibration starts each event at decision j and so leaves
out the leakage before it, and assumes inputs spread evenly over the full scale. The LSB array
(d5 to d9) keeps its nominal weights.
