# TAMIS

TAMIS is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 at 1.2 V, for the sensor hub of an
always-on sensor chip. The hub powers it down between bursts, and it gives a valid code within two
conversion periods of wake-up. Its capacitor array is built from the kit's smallest MIM units, far
below what matching alone would need, and the converter measures the true weights of its large
capacitors from metastable comparator decisions. When the comparator is still undecided at a
delayed edge, a 9-bit LFSR (x^9+x^5+1) forces the bit, and the code gap between the two forced
paths is that capacitor's weight error.

```
VINP -1k-> tamis_sw -> TP --+-- tamis_cdac (P): 16 8 4 2 1 Cu | bridge 2.19 Cu | XP: 8 4 2 1 Cu + dummy 1 Cu + dither
                            |     bottom plates <- 9 x tamis_drv (VREF/0) + tamis_drvcm (VCM/0) <- SWP[0:9]
                            |     dither unit (2 Cu in series) <- tamis_drvcm (VCM/0) <- DITHP, XP reset to VREF
                            +--> tamis_cmp (PMOS StrongARM + SR latch) --Q------> tamis_ctrl (SystemVerilog,
                            |        | OP/ON                                        ngspice d_cosim)
VINN -1k-> tamis_sw -> TN --+    tamis_det (XOR + capture flop) --META-------->   sequence, SAR, LFSR forcing,
  (mirror array TN/XN)                 ^ DLY                                      weight estimator
CLK -> tamis_ctrl -> CLKC, TDSEL[5:0] -> tamis_dly (current DAC on a ramp, 6-bit Td code, IBIAS from the bench)
```

## Results

The comparator, the detector and the delay are drawn in Magic and extracted with their wiring
capacitance, and every bench that uses them simulates the extracted netlists. Every other block
is its xschem schematic, the assembly is hand-written SPICE with estimated wire loads between
the cells, and the controller runs in ngspice through d_cosim. The SNDR rows come from the Python
model in `model/`, whose bench takes every parameter from its own block simulations at the same
corner. Every figure below comes from one whole run of `.ci/run` (which runs `make test`) in a
clean clone of commit b1c464a, and the last column says whether the figure is from the model,
the schematic (sch), the extracted core (ext), or the logic. `doc/datasheet.md` was written by
`make datasheet` from that run.

| row | limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | bench | source |
|---|---|---|---|---|---|---|
| calibrated SNDR, mean minus 3 sigma of 500 draws | 55 dB min | 55.91 | 55.97 | 55.57 | model | model |
| uncalibrated SNDR, same draws | 55 dB max | 51.11 | 51.11 | 51.08 | model | model |
| calibration gain (stretch) | 8 dB min | 4.81 | 4.87 | 4.49 | model | model |
| model against transistors, largest code difference on the six codes | 1 LSB | 1 | 1 | 1 | agree | model, ext core |
| six codes within a line, largest error | 3 LSB | 0.67 | 0.39 | 0.95 | tran | ext core |
| six codes, worst of 8 mismatch samples | 3 LSB | 0.97 | | | codes | ext core |
| code at +0.95 V and -0.95 V | 998 or more, 0 | 998, 0 | 998, 0 | 998, 0 | tran | ext core |
| wake: power-down release to first valid code | 2000 ns | 932 | 932 | 932 | wake | ext core |
| wake: conversion after release that gives the first valid code | 1 | 1 | 1 | 1 | wake | ext core |
| analog power at 1 MS/s | 40 uW | 13.8 | | | power | ext core |
| power-down current (stretch) | 500 nA | | | 109.6 | pd | ext core |
| comparator noise, .noise estimate | 0.8 mV (goal 0.6) | 0.35 | 0.28 | 0.45 | cmp_noise | ext |
| comparator decision, 1 mV at 56 mV common mode | 6 ns | | 4.56 (-20 C), 4.78 (85 C) | | cmp_tdec | ext |
| Td step at the armed decisions, e-folds of regeneration | 2 | 1.07 | 0.81 | 0.68 | dly_td | ext |
| forced d0 at its threshold: events, code gap of the forced paths | 4, 3 LSB | 8, 0.73 | | | meta | ext core |
| bridge-node low point, over-range conversion | 0 V or more | 0.069 | 0.066 | 0.072 | x_range | ext core |
| sampling switch Ron variation, 0.06 to 0.94 V | 13 kOhm | 0.75 | 1.98 | 0.71 | sw_ron | sch |
| largest gate voltage in the switch, over-range sample | 1.65 V | | | 1.47 | sw_stress | sch |
| hold leakage, worst of 0.3 to 0.88 V inputs, one hold | 0.25 LSB | | | **0.28** at 1.08 V, **0.31** at 1.32 V (open) | sw_leak | sch |
| controller testbench failures, bit-for-bit against the model's twin | 0 | 0, 0 | | | logic | logic |
| outputs unknown after reset (Icarus) | 0 | 0 | | | logic | logic |
| OpenROAD flow: violations, slack slow and fast (ns), derate | 0, 0, 0, 5 % | 0, 0.188, 0.111, 5 % | | | flow | logic |

The sampling switch is a bootstrapped T-switch: two transmission gates in series, their NMOS
gates at the input plus VDD from a boot capacitor that is charged whenever the switch is open,
and their midpoint held at VCM while open. Its Ron varies by at most 2 kOhm, so the near-Nyquist
tone no longer limits the calibrated SNDR, which is met at every corner. The calibration reaches
within 0.1 dB of the SNDR that each draw's true weights give, so the stretch row ``cal_gain`` is
bounded by the noise floor (see the design notes, 'The stretch row cal_gain misses with about
4.9 dB'). The hold leakage misses by 0.06 LSB for a 0.88 V input and stands in `signoff/pending`
with its three recorded sizings and a fourth, a thick-oxide plate-side NMOS, which met the row but
moved bench ``agree`` to 2 LSB at ff_1v32_85 and was taken back (see the design notes, 'A
thick-oxide plate-side NMOS met the leakage row and broke agree').

The six static inputs from -0.8 V to +0.8 V give codes 40, 224, 409, 593, 776 and 960 at
tt_1v20_27 (bench ``tran``, extracted core, same run). The nominal weights come from the
``cdac_weights`` bench at tt_1v20_27 with the drawn comparator, run by ``tools/weights.py``
(its output, `rtl/tamis_weights.svh`, names the bench and corner), and the weighted sum is
scaled by 1023/1171, so that a calibrated set of weights up to 2.5 % heavier still fits. The
bridge of two 1.2 um squares (2.19 Cu) gives d0 to d4 a redundancy of 14.1 to 14.6 internal LSB
at tt_1v20_27, at least 0.63 LSB above the 13.5 LSB that a forced error of 12 LSB, the dither
and 1 LSB for the later decisions need, and each side's dither unit steps its residue by 0.485
LSB. In the same CI run all five planted faults were caught: the LVS slip in the comparator's
script by `signoff run signoff/core.toml`, the bridge-node reset taken to VCM by row
``bridge_range``, a bridge short of one of its two capacitors by row ``sndr_cal_tt``, LFSR taps
of x^9+x^4+1 by row ``logic_twin``, and the switch's NMOS gates on VDD instead of the boot
capacitor by row ``ron_variation``. The crossings of the supply, temperature and process ranges
are recorded in the document Crossings.

`.ci/run` on that clean clone, with an empty HOME and the project's shared folder beside it,
took 24 min 24 s on 8 cores, within the 30 minutes that CI aims at: pytest 372 passed in
2 min 41 s beside the sign-off, `signoff run signoff/core.toml` SIGNOFF PASS, and `signoff run
signoff/tamis.toml` SIGNOFF OPEN, open only on row ``leakage``, its four faults in 159 s.
Nothing else ran on the machine. The clean-clone run of commit 3e79466, before the model's block
decks ran side by side, took 28 min 31 s.

## Commands

| command | what it does |
|---|---|
| `make tran CORNER=ss_1v08_m20` | converts six static inputs from -0.8 V to +0.8 V and two over-range inputs on transistors at one corner (tt_1v20_27 by default) and prints their codes and the largest error after a least-squares line |
| `make cal SEEDS=500` | runs the model bench at the three corners, each with its own block simulations, and prints the mean minus 3 sigma SNDR, DNL and INL with and without calibration (about 4 minutes a corner) |
| `make brute` | runs one brute-force background calibration a corner, conversion by conversion, beside the sampled calibration of the same draw; the document Calibration records the last run |
| `make logic` | runs the controller's self-checking testbench and its Icarus reset test (about 3 minutes), then the stock OpenROAD flow (`make flow`, about 4 minutes) |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the figures of the last `signoff run` |
| `make core` | draws the core (tamis_cmp, tamis_det, tamis_dly) from its Magic scripts, signs it off with `signoff run signoff/core.toml` (DRC, LVS, extraction and one row on each cell), and reruns the comparator's benches on the extracted cells |
| `make crossings` | runs each block's shortest bench, and the model bench with 200 draws (`CROSSING_DRAWS`), at the crossings of the supply, temperature and process ranges (`signoff/crossings/crossings.toml`) and prints every figure; the document Crossings records the last run |
| `make doc/core_layout.png` | draws the picture of the core's layout in `doc/` |
| `make test` | builds everything from source, runs the project's own tests beside `signoff run` on every configuration in `signoff/` |

`make test` is the test command that CI runs (`.ci/run`, which also installs the packages it
needs).

On this design, `make test` ran through `.ci/run` in the clean clone of commit b1c464a,
`make datasheet` ran in that clone after it, and `make crossings JOBS=6` ran in a clean clone of
the same commit (the document Crossings). `make cal`, `make logic`, `make tran`, `make core`,
`make brute` and `make doc/core_layout.png` were not run on a clean clone of this design; their
benches ran inside CI's sign-off or one at a time with `signoff sim` while it was built, and
the design notes name those runs.

## Tools

The project needs ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (with OpenROAD and Yosys), Python 3 with NumPy
and Matplotlib (pytest for the tests), the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off
command `signoff`, which judges every figure against the
specification's locked limits (`signoff/tamis.limits.toml`). The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list `signoff/pending`, which CI prints.
