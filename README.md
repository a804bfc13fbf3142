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
clean clone of commit ea0c340, and the last column says whether the figure is from the model,
the schematic (sch), the extracted core (ext), or the logic. The document `doc/datasheet.md`
(`make datasheet`) lists every row of that run.

| row | limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | bench | source |
|---|---|---|---|---|---|---|
| calibrated SNDR, mean minus 3 sigma of 500 draws | 55 dB min | 56.62 | **48.22** (open) | 55.78 | model | model |
| uncalibrated SNDR, same draws | 55 dB max | 51.73 | 47.16 | 51.61 | model | model |
| calibration gain (stretch) | 8 dB min | 4.89 | 1.06 | 4.17 | model | model |
| model against transistors, largest code difference on the six codes | 1 LSB | 1 | 1 | 1 | agree | model, ext core |
| six codes within a line, largest error | 3 LSB | 1.19 | 0.96 | 0.69 | tran | ext core |
| six codes, worst of 8 mismatch samples | 3 LSB | 1.56 | | | tran | ext core |
| code at +0.95 V and -0.95 V | 998 or more, 0 | 998, 0 | 998, 0 | 998, 0 | tran | ext core |
| wake: power-down release to first valid code | 2000 ns | 932 | 932 | 932 | wake | ext core |
| analog power at 1 MS/s | 40 uW | 13.8 | | | power | ext core |
| power-down current (stretch) | 500 nA | | | 98.6 | pd | ext core |
| comparator noise, .noise estimate, larger of 56 and 79 mV common mode | 0.8 mV (goal 0.6) | 0.35 | 0.28 | 0.44 | cmp_noise | ext |
| comparator decision, 1 mV at 56 mV common mode | 6 ns | | 4.54 (-20 C), 4.75 (85 C) | | cmp_tdec | ext |
| offset shift from 56 mV to 0.5 V, mean plus 3 sigma of 30 samples | 9.5 mV | 8.81 | | | cmp_offset | ext |
| Td step at the armed decisions, e-folds of regeneration | 2 | 1.07 | 0.81 | 0.58 | dly_td | ext |
| forced d0 at its threshold: events, code gap of the forced paths | 4, 3 LSB | 8, 1.73 | | | meta | ext core |
| dither pulses in a normal conversion, while estimating | 0, 1 or more | 0, 8 | 0 | 0 | tran, meta | ext core |
| bridge-node low point, over-range conversion | 0 V or more | 0.071 | 0.067 | 0.074 | x_range | ext core |
| sampling switch Ron variation, 0.06 to 0.94 V | 13 kOhm | 9.9 | **57.3** (open) | 4.5 | sw_ron | sch |
| hold leakage, 0.75 V input, one hold | 0.25 LSB | | | **0.61** at 1.08 V, **0.56** at 1.32 V (open) | sw_leak | sch |
| controller testbench failures, bit-for-bit against the model's twin | 0 | 0, 0 | | | logic | logic |
| outputs unknown after reset (Icarus) | 0 | 0 | | | logic | logic |
| OpenROAD flow: violations, slack slow and fast (ns), derate | 0, 0, 0, 5 % | 0, 0.201, 0.096, 5 % | | | flow | logic |

The calibrated SNDR misses at ss_1v08_m20 because the sampling switch's Ron varies by 57 kOhm
there (row ``ron_variation``), which gives the near-Nyquist tone a third harmonic that
calibration cannot remove. The low tone alone calibrates to 56.97 dB there (model, same run). These rows and the
hold leakage stand in `signoff/pending` with their reasons, and the design notes record the
attempts.

The six static inputs from -0.8 V to +0.8 V give codes 29, 219, 406, 594, 783 and 973 at
tt_1v20_27 (bench ``tran``, extracted core, same run). The nominal weights come from the
``cdac_weights`` bench at tt_1v20_27 with the drawn comparator, run by ``tools/weights.py``
(its output, `rtl/tamis_weights.svh`, names the bench and corner), and the weighted sum is
scaled by 1023/1170, so that a calibrated set of weights up to 2.5 % heavier still fits. The
bridge of two 1.2 um squares (2.19 Cu) gives d0 to d4 a redundancy of 14.2 to 14.5 internal LSB
at tt_1v20_27, and each side's dither unit steps its residue by 0.485 LSB, so the dither is
zero-mean with a sigma of 0.485 LSB. The design review's case of a wrong decision forced 12 LSB
from the threshold now gives the right code with valid high at every armed decision, for both
signs and both dither values (row ``logic_bench``). In the same CI run all four planted faults
were caught: the LVS slip in the comparator's script by `signoff run signoff/core.toml`, the
bridge-node reset taken to VCM by row ``bridge_range``, a bridge short of one of its two
capacitors by row ``sndr_cal_tt`` through the model's own simulation of the arrays, and LFSR
taps of x^9+x^4+1 by row ``logic_twin``. The crossings of the supply, temperature and process
ranges are recorded in the document Crossings, from a run before the dither unit, the estimator
and the larger bridge were built.

`.ci/run` on that clean clone, with an empty HOME and the project's shared folder beside it,
took 26 min 56 s on 8 cores, within the 30 minutes that CI aims at (pytest 287 passed in 1 min
10 s, `signoff run signoff/core.toml` SIGNOFF PASS, and `signoff run signoff/tamis.toml` SIGNOFF
OPEN with only the rows of `signoff/pending` failing, its rows taking 22.4 min and its faults
3.2 min). Nothing else ran on the machine. The three runs of ``dly_td`` and the eight mismatch
samples of the whole converter are its longest parts, and the design notes say how the run was
brought under 30 minutes. The datasheet was written by `make datasheet` in that clone after the
run, so it names the commit "with local changes", which are the datasheet and plots it wrote.
A later clean-clone run of commit f9590c6, which moved the rows of the forced decision ahead
and brought the documents up to date, gave the same figures and verdicts in 24 min 21 s.
On a slower host, a clean-clone run of commit 3d8ed87, which gives signoff
twice its time-out for the model bench, gave the same figures and verdicts in 49 min 21 s (pytest
217 s, the tamis rows 2339 s, its faults 378 s), over the 30 minutes that CI aims at; `ci_time`
stands on the pending list, and the design notes say why.

## Commands

| command | what it does |
|---|---|
| `make tran CORNER=ss_1v08_m20` | converts six static inputs from -0.8 V to +0.8 V on transistors at one corner (tt_1v20_27 by default) and prints their codes and the largest error after a least-squares line |
| `make cal SEEDS=500` | runs the model bench at the three corners, each with its own block simulations, and prints the mean minus 3 sigma SNDR, DNL and INL with and without calibration (about 4 minutes a corner) |
| `make brute` | runs one brute-force background calibration a corner, conversion by conversion, beside the sampled calibration of the same draw; the document Calibration records the last run |
| `make logic` | runs the controller's self-checking testbench and its Icarus reset test (about 3 minutes), then the stock OpenROAD flow (`make flow`, about 4 minutes) |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the figures of the last `signoff run` |
| `make core` | draws the core (tamis_cmp, tamis_det, tamis_dly) from its Magic scripts, signs it off with `signoff run signoff/core.toml` (DRC, LVS, extraction and one row on each cell), and reruns the comparator's benches on the extracted cells |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges (`signoff/crossings/crossings.toml`) and prints every figure; the document Crossings records the last run |
| `make doc/core_layout.png` | draws the picture of the core's layout in `doc/` |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command that CI runs (`.ci/run`, which also installs the packages it
needs).

In a clean clone of commit ea0c340, `make test` ran through `.ci/run`, and `make datasheet`
then wrote the committed datasheet. In the clean clone of commit f9590c6, after its CI run,
`make cal SEEDS=500` ran in 565 s (exit 2, because ``sndr_cal`` misses at ss_1v08_m20, with the
figures of the table above) and `make logic` ran in 401 s (exit 0, no failure, no unknown
output, the flow's four figures met). `make tran` (251 s, codes 29, 219, 406, 594, 783 and 973
at tt_1v20_27, extracted core), `make core` (283 s,
SIGNOFF PASS and every comparator bench met) and `make doc/core_layout.png` (the same picture)
then ran in that clone, each exit 0. `make brute` ran only in a working tree at commit dcf2872
(the document Calibration records it), and `make crossings` was not run on this design; the
document Crossings names its last run.

## Tools

The project needs ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (with OpenROAD and Yosys), Python 3 with NumPy
and Matplotlib (pytest for the tests), the IHP SG13G2 PDK under `PDK_ROOT`, and the sign-off
command `signoff`, which judges every figure against the
specification's locked limits (`signoff/tamis.limits.toml`). The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list `signoff/pending`, which CI prints.
