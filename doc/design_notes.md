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

## The switch's Ron varied by 57 kOhm at ss

The first switch (NMOS 0.5/0.18 um, PMOS 1/0.3 um) varied by 9.9 kOhm at tt_1v20_27 and 4.5 kOhm
at ff_1v32_85, but by 57 kOhm at ss_1v08_m20, where both devices are weak at mid-range (40 kOhm at
0.5 V against 2.2 kOhm at 0.06 V). The same cell also reset the bridge nodes, where a larger
switch would load x and move the MSB-to-LSB ratio. The reset is now its own leaf, tamis_rst, with
the old sizes, and tamis_sw is NMOS 1.6/0.2 um and PMOS 4/0.3 um. Its Ron varies by 2.4, 11.5
and 1.1 kOhm at tt_1v20_27, ss_1v08_m20 and ff_1v32_85, and by 5.4 kOhm at ss, 85 C (row
``ron_variation``, bench ``sw_ron``). At ss, -20 C the NMOS carries the most current at L = 0.2 um.

## The wider switch injects charge and raises the gain

The wider switch adds 4.4 fF to each top plate, and its PMOS injects charge when SMP falls. At
ff_1v32_85 a 0.9 V source leaves the top plate at 0.959 V, and a 0.1 V source at 0.1015 V, so
the sampled differential of a 0.8 V input is 0.858 V (bench ``sw_leak``, read at 100 ns). The
six codes now span 17 to 981 at tt_1v20_27, where they spanned 55 to 943, and at ff_1v32_85
+0.8 V lands on code 998, the top code. The injection grows with the input, so part of it is
a nonlinearity that the model must carry. Rows ``codes`` and ``overrange_*`` are still met at
every corner (bench ``tran``).

## Opposite-input dummy switches cancel only part of the hold leakage

The plan cancels the switch's hold leakage with always-off dummy switches from the opposite
input onto each top plate. In this kit the NMOS leakage is set by the voltage of its lower
terminal and hardly by the voltage across it, so the cancellation holds only once the two top
plates have met, from about d2 on. Early in the hold the plates are far apart and the errors
add. Three attempts were made at ff_1v32_85 (bench ``sw_leak``, larger of 1.08 and 1.32 V):

1. No dummies. With every capacitor of one side grounded (an over-range pattern) the error
   read 0.2 LSB, but only because the plates of an over-range input end far apart and barely
   leak. With the decisions of a conversion taken on the sampled input, so that the plates
   meet, it is 1.66 LSB for a 0.75 V input.
2. Dummies of the reset switch's size, with the over-range pattern: 4.4 LSB.
3. Dummies equal to the switch, with the decisions of a conversion: 0.99 LSB. Their 4.4 fF on
   each top plate also costs 5 % of full scale (833 mV at tt_1v20_27 against 878 mV), which
   with the charge injection above puts +0.8 V beyond the top code at ff_1v32_85.

The assembly has no dummies, and row ``leakage`` (at most 0.25 LSB) stays open at 1.66 LSB. A
switch that meets ``ron_variation`` at ss, -20 C leaks 1.8 nA at ff, 85 C, and 0.25 LSB over one
hold allows about 40 pA. A stacked NMOS cut the leakage only about twofold in a design-time run.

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

## Three SEL bits could not place a window

The first delay had three SEL bits and Td steps of about a factor of 2 near d0 (22, 11 and 7.3 ns
at one IBIAS), while one e-fold of the comparator's regeneration is 0.08 ns at ff_1v32_85 and
0.67 ns at ss_1v08_m20 for d0 (bench ``dly_td``). Each step moved the window by e^5 or more, so
no code placed it between 0.3 and 5 LSB. The delay now has six bits: a current DAC of ten base
units and a four-bit fine part, and two SEL bits that add ramp capacitance. Because the base
keeps at least ten units on, one fine step is at most a tenth of the current. The steps are 1.3,
1.1 and 1.8 e-folds at the worst armed decision at tt_1v20_27, ss_1v08_m20 and ff_1v32_85 (row
``td_step``, bench ``dly_td``) with IBIAS fixed at 1 uA.

## The fine DAC shared charge with the ramp

In the first fine delay a switch between the ramp and the DAC started the ramp, and the DAC's
node sat at 0 V between edges. At each edge that node took charge from the ramp, more of it the
more legs were on, so at ff_1v32_85 code 8 gave a longer Td than code 7 (0.63 against 0.56 ns).
Moving the start switch into the units' sources stopped that, but then the common source node
floated up to 0.27 V between edges and, pulled down at the edge, kicked the bias line from 0.20
to 0.13 V through the units' gate-source capacitance, so the current collapsed. The DAC current
is now steered. It flows from VDD while CLKC is low and from the ramp while CLKC is high, so the
DAC's node holds its level and neither the ramp nor the bias line sees a step at the edge.

## A floating capacitor plate switched itself in

The coarse capacitors were first switched by an NMOS from their bottom plate to ground. A plate
left floating leaked to 0 V between edges at ff_1v32_85, went below ground as the ramp fell, and
turned its own NMOS on, so a capacitor that was meant to be out slowed the ramp. The plates are
now tied to VDD by a PMOS driven through an inverter from SEL4 and SEL5. A floating plate only
follows the ramp below VDD, where its PMOS stays off.

## The delay must track the comparator over the corners

A ramp that trips at half the supply gives a longer Td at ff_1v32_85 than at ss_1v08_m20,
while the comparator is six times faster at d0. Six bits could then not reach from 1.2 ns at ff
to 14 ns at ss in steps of 10 %. The ramp now ends where a PMOS carries one unit's current,
near VDD less the PMOS threshold, so Td for one code is about twice as long at ss as at ff, as
the comparator's is. The codes then span 0.90 to 9.7 ns at ff_1v32_85 and 1.6 to 21 ns at
ss_1v08_m20 (bench ``dly_td``).

## The power-down bench counted a start-up edge as entry

The ``pd`` post script found power-down entry by counting rising crossings of PD. From a start
with ``uic`` the kit buffer that drives PD begins near half of vddd, and at tt_1v20_27 it
crossed twice in the first 10 ps, so the script stopped with "the converter must enter
power-down once". The script now takes the one entry after reset is released and refuses a
later exit. ``pd`` runs at every corner (0.99, 0.08 and 47 nA at tt_1v20_27, ss_1v08_m20 and
ff_1v32_85 before the six-bit delay; 95 nA at ff_1v32_85 with it).

## The forced paths of d0 differ by 2 LSB

Bench ``meta`` (tt_1v20_27, d0's Td code 21, schematic core) forced d0 on all eight conversions
of an input on d0's threshold: forced to 1, the code was 498 three times, and forced to 0 it was
500 five times. The codes of one forced value do not spread at all, because ngspice's transient
is noise-free and the input is static, so more events cannot refine the figure. The bench now
prints that spread (``code_spread_lsb``, 0 here) beside ``code_gap_lsb``. The comparator's offset
across common mode cannot make the gap, because both forced paths make their later decisions at
the same common modes. What remains is the nominal W0: the gap is W0 in this conversion less
the nominal W0, within the 1 LSB that the rounding of two codes allows. The nominal weights
come from bench ``cdac_weights``, which steps the array from a 0.94 V sample, while at d0's
threshold both top plates start from 0.5 V. The top plate's parasitic (the switch's junctions
and the comparator's gate) depends on its voltage, which is the likely reason. It was not
isolated further. Estimation measures W0 in the conversion itself, so the gap is what
calibration removes.
