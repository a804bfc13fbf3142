# TAMIS

TAMIS is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 at 1.2 V, for the sensor hub of an
always-on sensor chip. The hub powers it down between bursts, and it gives a valid code within two
conversion periods of wake-up. Its capacitor array is built from the kit's smallest MIM units, far
below what matching alone would need, and the converter measures the true weights of its large
capacitors from metastable comparator decisions. When the comparator is still undecided at a
delayed edge, a 9-bit LFSR (x^9+x^5+1) forces the bit, and the code gap between the two forced
paths is that capacitor's weight error.

```
VINP -1k-> tamis_sw -> TP --+-- tamis_cdac (P): 16 8 4 2 1 Cu | bridge 2 Cu | XP: 8 4 2 1 Cu + dummy 1 Cu
                            |     bottom plates <- 9 x tamis_drv (VREF/0) + tamis_drvcm (VCM/0) <- SWP[0:9]
                            |     XP reset to VREF by tamis_rst while SMP
                            +--> tamis_cmp (PMOS StrongARM + SR latch) --Q------> tamis_ctrl (SystemVerilog,
                            |        | OP/ON                                        ngspice d_cosim)
VINN -1k-> tamis_sw -> TN --+    tamis_det (XOR + capture flop) --META-------->   sequence, SAR, LFSR forcing,
  (mirror array TN/XN)                 ^ DLY                                      first-metastable record
CLK -> tamis_ctrl -> CLKC, TDSEL[5:0] -> tamis_dly (current DAC on a ramp, 6-bit Td code, IBIAS from the bench)
```

## Results

Every figure below is from the schematic: the leaf cells netlisted by xschem, the hand-written
assembly with estimated wire loads, the controller running in ngspice through d_cosim, and the
kit's transistor models. They come from one whole run of `signoff run signoff/tamis.toml`, the
run that `make test` makes. None is from the model or from an extracted layout yet.

| row | limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | bench |
|---|---|---|---|---|---|
| six codes within a line, largest error | 3 LSB | 0.31 | 0.89 | 0.00 | tran |
| wake: power-down release to first valid code | 2000 ns | 932 | 932 | 932 | wake |
| analog power at 1 MS/s | 40 uW | 5.5 | | | power |
| comparator noise, .noise estimate, larger of 56 and 79 mV common mode | 0.8 mV (goal 0.6) | 0.38 | 0.28 | 0.50 | cmp_noise |
| comparator decision, 1 mV at 56 mV common mode | 6 ns | | 3.36 (-20 C), 3.56 (85 C) | | cmp_tdec |
| power-down current (stretch) | 500 nA | | | 47 | pd |
| comparator offset, sigma of 30 samples (reported) | none | 5.8 mV | | | cmp_offset |
| d0's Td less the 19 mV decision time at 0.5 V | 0 ns or more | | 2.9 | | cmp_dr2 |
| sampling switch Ron variation, 0.06 to 0.94 V | 13 kOhm | 9.9 | **57** (open) | 4.5 | sw_ron |
| code at +0.95 V and -0.95 V | 998 or more, 0 | 998, 0 | 998, 0 | 998, 0 | tran |
| forced d0 at its threshold: events, forced 0, forced 1 | 4, 1, 1 | 8, 5, 3 | | | meta |
| forced d0: code gap between the two forced paths | 3 LSB | 2 | | | meta |

In the same run the six static inputs from -0.8 V to +0.8 V give codes 55, 233, 410, 588, 765 and
943 at tt_1v20_27. The nominal weights come from the ``cdac_weights`` bench on the schematic at
tt_1v20_27, run by ``tools/weights.py``, and sum to 1229 internal LSB. The weighted sum is scaled
by 1023/1260, so that a calibrated set of weights up to 2.5 % heavier still fits, and 0 V
converts to about code 499.

Not built yet, and listed in `signoff/pending`: the Python model and its SNDR and agreement rows,
the weight estimator in the controller, the controller's signed-off bench, reset test and
OpenROAD flow, the drawn core, the planted faults and the datasheet.

## Commands

| command | what it does |
|---|---|
| `make tran CORNER=ss_1v08_m20` | converts six static inputs from -0.8 V to +0.8 V on transistors at one corner (tt_1v20_27 by default) and prints their codes and the largest error after a least-squares line |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command that CI runs (`.ci/run`, which also installs the packages it
needs).

## Tools

The project needs ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, the IHP SG13G2 PDK
under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the
specification's locked limits (`signoff/tamis.limits.toml`). The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list `signoff/pending`, which CI prints.
