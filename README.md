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
                            |     XP reset to VREF by tamis_sw while SMP
                            +--> tamis_cmp (PMOS StrongARM + SR latch) --Q------> tamis_ctrl (SystemVerilog,
                            |        | OP/ON                                        ngspice d_cosim)
VINN -1k-> tamis_sw -> TN --+    tamis_det (XOR + capture flop) --META-------->   sequence, SAR, LFSR forcing,
  (mirror array TN/XN)                 ^ DLY                                      first-metastable record
CLK -> tamis_ctrl -> CLKC, TDSEL -> tamis_dly (current-starved, IBIAS from the bench)
```

## Results

Every figure below is from the schematic (the leaf cells netlisted by xschem, the hand-written
assembly, estimated wire loads and the kit's transistor models), run by `signoff sim
signoff/tamis.toml BENCH --corner CORNER` or by `make test`. None is from the model or from an
extracted layout yet.

| row | limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | bench |
|---|---|---|---|---|---|
| codes: largest error of six codes after offset and gain removal | 3 LSB | see below | | | tran |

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
