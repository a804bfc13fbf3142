# Design notes

Each entry is a design failure met while building TAMIS, with its cause and its fix. Every figure
is from the schematic. Figures of the design as it stands come from the benches named beside them
(run by ``signoff sim`` or by ``tools/weights.py``). Figures of rejected sizings come from
design-time runs of those benches on the earlier schematics, and the project does not keep them.

## The bridge-node reset switch made the MSB capacitors heavy

The first tamis_sw (NMOS 0.9/0.13 um, PMOS 4/0.3 um, 3.7 fF on its b side) gave d0 a weight of
634 internal LSB and a weight sum of 1293, where the plan has 592 and 1210. The ratio of the MSB
array to the LSB array depends only on the bridge and the total capacitance on x, and the switch
that resets x to VREF loads x with its own b-side capacitance. The switch was shrunk to NMOS
0.5/0.18 um and PMOS 1/0.3 um (1.2 fF), which leaves about 0.8 Cu on x and a weight sum of 1227
at tt_1v20_27 (1224 at ss_1v08_m20, 1238 at ff_1v32_85), from the ``cdac_weights`` bench run by
``tools/weights.py`` with the comparator on the top plate.

## The code scale left 1 % of headroom for calibration

The plan scales the weighted sum by 1023/1240, so that a calibrated full scale up to 2.5 % heavier
than the nominal 1210 still fits below code 1023. With the simulated sum of 1227 that headroom
shrinks to 1 %, and a heavy die would saturate its top codes. The scale is now derived from the
simulated sum by ``tools/weights.py`` with the same 2.5 % of headroom.

## Sampling ended on the edge that started d0

The controller first dropped SMP on the rising clock edge that also raised CLKC for d0. The
switches' own inverters open the switches a few hundred picoseconds later, so the comparator
started integrating while the top plates still tracked the input. SMP now falls on the falling
edge of the last sampling cycle, 156 ns after it rises, which still settles the top plate to far
below 0.1 LSB with the switch's largest Ron at ss_1v08_m20 (60 kOhm on 85 fF).

## vlnggen named the controller's library ".so"

ngspice's vlnggen script names its library after the first ``.v`` argument, so for SystemVerilog
sources it wrote a file called ``.so``. ``logic.mk`` runs the same Verilator and compiler steps
itself. The ngspice-45 Verilator shim also shifts plain ints, so an output vector wider than 32
bits loses its upper bits. The wrapper therefore has one input vector and two output vectors, and
the build stops if Verilator lists them in another order.

## The operating point failed with a static input

The whole-converter benches with DC inputs (``power``, ``wake``, ``pd``) stopped with 'timestep
too small' in the operating point, while ``tran`` with a PWL input converged. The top plates, the
bridge nodes and the latches have no DC path to ground while every switch is open, and the
latches have three solutions. A shunt of 1 TOhm on every node rescued ``pd`` but not ``power``.
The whole-converter benches now start from zero with ``uic``, which is a power-up: the controller
holds its reset for two clock periods, the first conversion samples its input as usual, and every
figure is taken after that first conversion.

## A short-channel input pair could not make d0 at ss

The plan asks for a long-channel input pair so that d0 decides at 0.5 V common mode at
ss_1v08_m20, -20 C. In this kit the drain current per um of width at |Vgs| = 0.5 V peaks near
L = 0.3 um (0.48 uA at 0.13 um, 0.91 uA at 0.3 um, 0.49 uA at 1 um and 0.27 uA at 2 um), because
the threshold's fall with length stops well before 1 um. The pair is 2.5/0.3 um, which decides a
19 mV input in 11.6 ns against d0's Td of 14.5 ns at ss_1v08_m20 (bench ``cmp_dr2``) and keeps the
input capacitance near 6 fF.

## The SR latch kicked the StrongARM's outputs

With a NOR latch driven directly from OP and ON, the first decision at ff_1v32_85 and 0.28 V
common mode went the wrong way at -10 mV. The latch starts metastable from the operating point and
kicks OP and ON through its input gate-drain capacitance while it resolves. Inverters now isolate
OP and ON from a NAND latch. Together with symmetric pull-down stacks in the detector's XNOR, this
also cut the nominal offset from 0.35 mV to 0.08 mV.

## The comparator's noise was 0.67 mV with small integration nodes

With 10 fF on the StrongARM's integration nodes the noise estimate was 0.67 mV, above the 0.6 mV
goal. A 65 fF MIM capacitor on each node lengthens the integration and brings the estimate to
0.38 mV at tt_1v20_27 and 0.50 mV at ff_1v32_85 (bench ``cmp_noise``, larger of 56 mV and 79 mV
common mode). The ff figure still misses the 0.45 mV budget because the tail current is highest
there and the integration lasts only 0.96 ns. More integration capacitance or a wider pair moved
it only to 0.49 mV while slowing the decision at ss to 3.9 ns.

## A longer switch NMOS leaked more, not less

The plan keeps the switch's devices above minimum length to lower the hold leakage. In this kit
the lv NMOS leaks more as L grows (124 pA at 0.3/0.13 um against 538 pA at 0.3/0.25 um, 85 C,
0.9 V across, from design-time runs of bench ``sw_ron``), so the switch's NMOS is 0.5/0.18 um.

## The switch's Ron varies by 57 kOhm at ss

A second reading of the plan found that a Ron that varies with the signal distorts a moving
input, and set an aim of about 13 kOhm of variation. The switch varies by 9.9 kOhm at
tt_1v20_27 and 4.5 kOhm at ff_1v32_85, but by 57 kOhm at ss_1v08_m20, where both devices are
weak at mid-range (40 kOhm at 0.5 V against 2.2 kOhm at 0.06 V). A size that meets the aim
(NMOS 0.9/0.2 um, PMOS 6/0.5 um) loads the node with 4.9 fF, which the bridge node cannot take,
and its leakage at ff_1v32_85 is about 900 pA. The row ``ron_variation`` stays open at ss.

## Nine equal forced values after reset

The LFSR first advanced once for each forced decision. From its reset state of 9'h1FF its first
nine outputs are ones, so the first nine metastable events after reset were all forced to 1, and
a bench or an estimator that starts after reset saw only one forced value. The LFSR now advances
in every cycle of a conversion and holds in power-down, so successive events take bits 16 cycles
apart, and bench ``meta`` sees both values within four conversions.

## A power-up glitch on SMP misaligned the codes

With the benches starting from zero, the kit buffer that drives SMP gave a short pulse in the first
nanoseconds, before the controller left reset. The first ``tran`` post script took every falling
edge of SMP as a hold, so at ss_1v08_m20 it paired each code with the input of the conversion
before and stopped with "sampled -0.8000 V where -0.48 V was applied". The post script now counts
only SMP pulses between 100 ns and 200 ns wide as sampling phases (``measure.pulses``, with its own
test), and it still refuses any code whose sampled input is not the one applied.
