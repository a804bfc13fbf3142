# Design notes

Each entry is a design failure met while building TAMIS, with its cause and its fix. Each figure
names the bench that made it (run by ``signoff sim`` or by ``tools/weights.py``) and says whether it
comes from the schematic or from the extracted core. Figures of rejected sizings come from
design-time runs of those benches on earlier schematics or layouts, and the project does not keep
them.

## The bridge-node reset switch made the MSB capacitors heavy

The first tamis_sw (NMOS 0.9/0.13 um, PMOS 4/0.3 um, 3.7 fF on its b side) gave d0 a weight of 634
internal LSB and a weight sum of 1293, where the plan has 592 and 1210 (``sw_ron`` and
``cdac_weights`` on that schematic, in design-time runs that were not kept). The ratio of the MSB
array to the LSB array depends only on the bridge and the total capacitance on x, and the switch
that resets x to VREF loads x with its own b-side capacitance. The switch was shrunk to NMOS
0.5/0.18 um and PMOS 1/0.3 um (1.2 fF in ``sw_ron``, schematic), which leaves about 0.8 Cu on x and
a weight sum of 1227 at tt_1v20_27 (1224 at ss_1v08_m20, 1238 at ff_1v32_85), from the
``cdac_weights`` bench run by ``tools/weights.py`` with the comparator on the top plate.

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
below 0.1 LSB with the switch's largest Ron at ss_1v08_m20 (60 kOhm in ``sw_ron`` on the 85 fF
of a top plate in ``cdac_weights``, both schematic, in design-time runs that were not kept).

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

The plan asks for a long-channel input pair so that d0 decides at 0.5 V common mode at ss_1v08_m20,
-20 C. In this kit the drain current per um of width at |Vgs| = 0.5 V peaks near L = 0.3 um (0.48
uA at 0.13 um, 0.91 uA at 0.3 um, 0.49 uA at 1 um and 0.27 uA at 2 um, in a design-time run of a
scratch deck that was not kept), because the threshold's fall with length stops well before 1 um.
The pair is 2.5/0.3 um, which decides a 19 mV input in 11.6 ns against d0's Td of 14.5 ns at
ss_1v08_m20 (bench ``cmp_dr2``, schematic, before the core was drawn) and keeps the input
capacitance near 6 fF (``cmp_noise``, schematic).

## The SR latch kicked the StrongARM's outputs

With a NOR latch driven directly from OP and ON, the first decision of bench ``cmp_tdec`` at
ff_1v32_85 and 0.28 V common mode went the wrong way at -10 mV (schematic, in a design-time run
that was not kept). The latch starts metastable from the operating point and kicks OP and ON
through its input gate-drain capacitance while it resolves. Inverters now isolate OP and ON from a
NAND latch. Together with symmetric pull-down stacks in the detector's XNOR, this also cut the
nominal offset from 0.35 mV to 0.08 mV (``cmp_offset`` without mismatch, schematic).

## The comparator's noise was 0.67 mV with small integration nodes

With 10 fF on the StrongARM's integration nodes the noise estimate was 0.67 mV (``cmp_noise``,
schematic, in a design-time run that was not kept), above the 0.6 mV goal. A 65 fF MIM capacitor on
each node lengthens the integration and brings the estimate to 0.38 mV at tt_1v20_27 and 0.50 mV at
ff_1v32_85 (bench ``cmp_noise``, schematic, larger of 56 mV and 79 mV common mode). The ff figure
still misses the 0.45 mV budget because the tail current is highest there and the integration lasts
only 0.96 ns (same bench). More integration capacitance or a wider pair moved it only to 0.49 mV
while slowing the decision at ss to 3.9 ns (``cmp_noise`` and ``cmp_tdec``, schematic, in
design-time runs that were not kept).

## A longer switch NMOS leaked more, not less

The plan keeps the switch's devices above minimum length to lower the hold leakage. In this kit the
lv NMOS leaks more as L grows (124 pA at 0.3/0.13 um against 538 pA at 0.3/0.25 um, 85 C, 0.9 V
across, from design-time runs of bench ``sw_ron`` on the schematic), so the switch's NMOS is
0.5/0.18 um.

## The switch's Ron varies by 57 kOhm at ss

The sampling switch (NMOS 0.5/0.18 um, PMOS 1/0.3 um) varies by 9.9 kOhm at tt_1v20_27 and 4.5 kOhm
at ff_1v32_85, but by 57 kOhm at ss_1v08_m20, where both devices are weak at mid-range (row
``ron_variation``, at most 13 kOhm, bench ``sw_ron``, schematic). The same cell first also reset
the bridge nodes, where a larger switch moves the MSB-to-LSB ratio. The reset is now its own leaf,
tamis_rst, so the sampling switch could be sized alone. Three sizings were tried:

1. NMOS 1.6/0.2 um and PMOS 4/0.3 um meets the row (2.4, 11.5 and 1.1 kOhm at tt, ss and ff in
   ``sw_ron``, schematic). Its channel charge is injected onto the top plate when SMP falls, most
   of it from the PMOS at the top of the range, so a 0.9 V source leaves 0.955 V on the plate and a
   0.1 V source 0.096 V at ff_1v32_85 (schematic, in a design-time run that was not kept). The
   sampled differential is 7.4 % larger than the input, and its 4.4 fF on each top plate
   (``sw_ron``) lowers full scale by 3 % (``cdac_weights`` through ``tools/weights.py``,
   schematic). With the drawn comparator, which adds its own input wiring, the six codes at
   ff_1v32_85 ran from 0 to 998, both ends beyond the range, and ``codes`` missed with 13.6 LSB
   (bench ``tran``, extracted core).
2. The same switch with half-size dummy devices on opposite clocks cut the injection from 72 to 12
   mV at 0.9 V, but their channel capacitance (11.7 fF on each top plate in all) lowered full scale
   to 722 mV at ff_1v32_85 (``cdac_weights`` through ``tools/weights.py``, schematic; the injection
   and the capacitance come from a design-time run that was not kept).
3. Other sizings on the same top plate, from a design-time run of a scratch deck on the schematic
   at ff_1v32_85 and ss_1v08_m20, which was not kept: NMOS 2.4/0.2 um with PMOS 2.5/0.3 um varies
   by 12.9 kOhm and adds 6.4 % of gain, NMOS 1.6/0.2 um with PMOS 2.5/0.3 um varies by 15.5 kOhm
   with 5.4 %, and NMOS 1.0/0.18 um with PMOS 2/0.3 um by 26 kOhm with 3.7 %. The gain follows the
   devices' size, so no plain transmission gate both meets the row and keeps +0.8 V inside the
   range at ff.

The switch keeps its first sizes, which add 1.8 % of gain at ff (schematic, in a design-time run
that was not kept), and ``ron_variation`` stays open. A flat Ron on the top plate needs a switch
whose gate follows its input (bootstrapping) or sampling on the bottom plates, which is a change of
the architecture.

## Hold leakage moves the residue by about 2 LSB at ff

Row ``leakage`` asks that the differential top-plate voltage of a large input move by at most 0.25
LSB over one hold at ff_1v32_85, at 1.08 V and at 1.32 V. Bench ``sw_leak`` takes the decisions of
a conversion on the sampled input, so that the plates meet as they do in a conversion, and compares
the plates with a copy whose capacitors were all switched before leakage could act. With a 0.75 V
input it reads 1.91 LSB at 1.08 V and 1.87 LSB at 1.32 V on the schematic. An earlier form of the
bench grounded every capacitor of one side, as for an over-range input. The plates then end far
apart, leak less, and the bench read 0.2 LSB. The plan cancels the leakage with always-off dummy
switches from the opposite input onto each top plate. In this kit the NMOS leakage is set by the
voltage of its lower terminal and hardly by the voltage across it, so that cancels only once the
plates have met, from about d2 on. With the wide switch of the first sizing above, no dummies gave
1.66 LSB and equal dummies 0.99 LSB, and the dummies' 4.4 fF on each top plate cost 5 % of full
scale (``sw_leak``, and ``cdac_weights`` through ``tools/weights.py`` for full scale, schematic, in
design-time runs that were not kept). The bench also sees the bridge-node reset's leakage, which
reaches the top plates through the bridge. The row stays open.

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

In the first fine delay a switch between the ramp and the DAC started the ramp, and the DAC's node
sat at 0 V between edges. At each edge that node took charge from the ramp, more of it the more
legs were on, so at ff_1v32_85 code 8 gave a longer Td than code 7 (0.63 against 0.56 ns, bench
``dly_td``, schematic, in a design-time run that was not kept). Moving the start switch into the
units' sources stopped that, but then the common source node floated up to 0.27 V between edges
and, pulled down at the edge, kicked the bias line from 0.20 to 0.13 V through the units'
gate-source capacitance, so the current collapsed (node voltages of a design-time run on the
schematic that was not kept). The DAC current is now steered. It flows from VDD while CLKC is low
and from the ramp while CLKC is high, so the DAC's node holds its level and neither the ramp nor
the bias line sees a step at the edge.

## A floating capacitor plate switched itself in

The coarse capacitors were first switched by an NMOS from their bottom plate to ground. A plate
left floating leaked to 0 V between edges at ff_1v32_85, went below ground as the ramp fell, and
turned its own NMOS on, so a capacitor that was meant to be out slowed the ramp. The plates are
now tied to VDD by a PMOS driven through an inverter from SEL4 and SEL5. A floating plate only
follows the ramp below VDD, where its PMOS stays off.

## The delay must track the comparator over the corners

A ramp that trips at half the supply gives a longer Td at ff_1v32_85 than at ss_1v08_m20, while the
comparator is six times faster at d0. Six bits could then not reach from 1.2 ns at ff to 14 ns at
ss in steps of 10 % (schematic, in design-time runs that were not kept). The ramp now ends where a
PMOS carries one unit's current, near VDD less the PMOS threshold, so Td for one code is about
twice as long at ss as at ff, as the comparator's is. The codes then span 0.90 to 9.7 ns at
ff_1v32_85 and 1.6 to 21 ns at ss_1v08_m20 (bench ``dly_td``, schematic).

## The power-down bench counted a start-up edge as entry

The ``pd`` post script found power-down entry by counting rising crossings of PD. From a start
with ``uic`` the kit buffer that drives PD begins near half of vddd, and at tt_1v20_27 it
crossed twice in the first 10 ps, so the script stopped with "the converter must enter
power-down once". The script now takes the one entry after reset is released and refuses a
later exit. ``pd`` runs at every corner (0.99, 0.08 and 47 nA at tt_1v20_27, ss_1v08_m20 and
ff_1v32_85 before the six-bit delay, schematic; 2.68, 0.81 and 95.8 nA with the drawn core,
extracted).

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
calibration removes. With the drawn comparator and detector and the small sampling switch, the
same bench gives a gap of 0.67 LSB from 5 and 3 events, with the codes of one forced value
spread over 1 LSB (``meta``, tt_1v20_27, extracted core).

## Wiring in the drawn delay doubles its shortest Td

The delay's 28 mirror units (the IBIAS diode, ten base units, fifteen fine units and the trip
load) are drawn in one row with a dummy at each end, mirrored about a gap where the channel
links run. The logic is placed above the right half and the ramp capacitors above the left half.
Extracted, the shortest Td (code 15) is 2.63 ns at tt_1v20_27 against 1.20 ns on the schematic,
and the longest (code 48) is 18.0 ns against 14.5 ns (bench ``dly_core``). With the wiring
capacitance of one group of nets removed from the extracted netlist at a time, code 15 and
code 48 at tt_1v20_27 became shorter by 0.67 and 2.4 ns for the trip node, 0.51 and 1.4 ns for
the ramp, 0.58 and 1.3 ns for CLKC, its inverse and the output inverters, and 0.40 and 1.0 ns
for the sum node, the bias line and the fine nodes.

On the schematic, the codes with C1 switched in reach below the fastest armed decisions and fall
between the C0 codes, which keeps every step below 2 e-folds. Extracted, the first C1 code is at
4.2 ns at tt_1v20_27, so only C0 codes cover decisions near 3 ns, and each step is 3 to 4
e-folds. Three layouts were tried (bench ``dly_td``, extracted, largest step in e-folds):

| layout | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|
| logic and capacitors right of the links | 3.15 | operating point failed | not run |
| trip and ramp devices next to the links, short trip and ramp | 4.32 | operating point failed | d4 outside the range |
| CLKC and the output inverters' nets kept apart | 4.22 | 1.99 | 6.85 |

The ss figures of the last layout come from a copy of the generated deck with a ``.nodeset`` on
the fine DAC's nodes, which rest at 0 V while their SEL bits are low. All figures of this table
were taken against zero input rather than the comparator's threshold, and the next section shows
that they overstate each step several times. With the bench mended, the last layout meets
``td_step`` and is back in the converter.

## The delay bench measured regeneration from zero, not from the threshold

Bench ``dly_td`` took one e-fold of regeneration from the decision times at +1 mV and +0.1 mV about
zero. The drawn comparator and detector have an offset of -1.2 to -2.6 mV across the armed common
modes (thresholds found by the mended bench ``dly_td``, tt_1v20_27, extracted), so both inputs lay
2 to 4 mV from the comparator's own threshold, their decision times differed by far less than a
decade of regeneration, and the e-fold came out up to 10 times short. For d4 at tt_1v20_27 it read
0.030 ns, against 0.30 ns measured about the threshold on the same core. Row ``td_step`` then read
4.07, 3.07 and 7.12 e-folds at tt_1v20_27, ss_1v08_m20 and ff_1v32_85 with the extracted comparator
and the delay's schematic.

The bench now finds the threshold at each armed common mode first, by the same 13-step bisection
as ``cmp_offset``, and applies every input about it. Two faults of the first version showed up
at ss_1v08_m20. The operating point failed, because the fine DAC's legs rest at 0 V with their
units in deep triode, and a shunt of 1 TOhm on every node (``rshunt``) now lets it converge.
One search step in 65 decided 4.7 mV from the threshold the wrong way, because the operating
point can leave the comparator's SR latch at its metastable midpoint and the latch's later flip
kicks op and on during the decision. The latch and the loading detector now start as after a
low decision (``.ic``), as they are before each of the bench's own decisions. Bench
``cmp_offset`` searches the same way and now starts its latch alike. At tt_1v20_27 its shift
over 30 samples moved only from 8.83 to 8.81 mV (extracted).

Row ``td_step`` (bench ``dly_td``, largest step in e-folds over d0 to d4):

| comparator and detector | delay | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|---|---|
| extracted, as first drawn, inputs about zero | schematic | 4.07 | 3.07 | 7.12 |
| extracted, as first drawn, inputs about the threshold | schematic | 0.63 | not run | not run |
| extracted, longer latch, inputs about the threshold | schematic | 0.86 | 1.02 | 1.19 |
| extracted, longer latch, inputs about the threshold | extracted | 1.06 | 0.80 | 0.59 |

The drawn delay spans 2.58 to 18.2 ns at tt_1v20_27, 3.42 to 25.4 ns at ss_1v08_m20 and 1.97 to
12.8 ns at ff_1v32_85 (row ``delay_range``, at most 28 ns), and the armed decisions need 3.20 to
5.57, 5.03 to 16.4 and 2.35 to 3.17 ns there. The converter now simulates the drawn delay, and
the Td codes of benches ``meta`` and ``cmp_dr2`` were chosen again from its extracted table.

## The drawn comparator decided 1 mV inputs the wrong way

In the first layout the clock inverter and both clkb links sat beside the xp side, and the
extracted clkb coupled 4.5 fF onto xp against 1.7 fF onto xn. The comparator then decided a +1 mV
input at 56 mV common mode the wrong way at tt_1v20_27. Both come from a design-time extraction and
run of that layout, which were not kept. Every one of xn, xp, op, on, inp and inn now has a supply
shield on both sides, clkb crosses between the channels on the centre line, and the op and on links
lie away from the clk column.

## Wiring doubled the comparator's decision time

With the SR latch in the StrongARM's routing channel, op and on carried about 20 fF of wiring
and the 1 mV decision at ss_1v08_m20 took 7.2 ns (bench ``cmp_core``, extracted). Shields, a
tighter track pitch and a central clkb link gave 6.5 to 6.7 ns. The output inverters and the
latch now have their own rows below the vss rail, which gave 5.1 to 5.4 ns (``cmp_core``,
extracted). These runs, and the extractions that gave the wiring, were design-time ones that
were not kept.

## The integration capacitors shrank to 40 fF

The drawn xn and xp carry about 25 fF of wiring in the extracted netlist on top of their MIM
capacitors. With 65 fF MIMs, d0's 19 mV decision at ss_1v08_m20 took 17.5 ns (bench ``cmp_dr2``,
extracted). C1 and C2 are now 5 by 5 um (about 40 fF), which brings the total back near the
schematic's 65 fF. The 1 mV decision takes 5.08 ns at -20 C and 5.13 ns at 85 C (``cmp_tdec``,
ss_1v08_m20), and the noise is 0.35, 0.27 and 0.46 mV at tt, ss and ff (``cmp_noise``), all
extracted. d0's Td code at ss_1v08_m20 moved from 54 to 52 (15.5 ns), because the drawn comparator
decides 19 mV at 0.5 V in 13.8 ns, and the margin is 1.73 ns (all three from ``cmp_dr2``, extracted
comparator and detector with the delay's schematic).

## The drawn core has a systematic offset of -3.3 mV

The drawn comparator and detector together have a nominal offset of -3.3 mV at 56 mV common
mode and -1.4 mV at 0.5 V (bench ``cmp_offset`` without mismatch, tt_1v20_27, extracted),
where the schematic has 0.08 mV. In design-time runs with one cell at a time replaced by its
schematic, the comparator's wiring moved the offset by about +1 mV and the extracted detector by
about -5 mV. The detector's XNOR loads on with 9.8 fF of wiring against 8.4 fF on op and
couples on more strongly to its own output, and each fF of imbalance between op and on moves
the offset by 3 to 4 mV. A mirrored comparator with a deliberate imbalance against the
detector's was drawn and brought the offset to -0.03 mV at tt_1v20_27, but it left -2.2 mV at
0.5 V at ss_1v08_m20, slowed the 1 mV decision at ss to 5.80 ns, and would need setting again
whenever the detector changes. It was not taken. Mirroring the detector's op and on devices
brought the offset to -2.84 mV at 56 mV and -1.18 mV at 0.5 V (same bench, with the longer
latch of the section on the offset shift below). The rest of it was not traced. The converter
removes a constant offset with its code, and row ``offset_shift`` judges its change across
common mode.

## The leaf schematics were netlists drawn as grids

The first leaf schematics placed every device on a grid and joined them only by net labels, so
no circuit could be read from the drawing. All eight leaves are now drawn with wires. Before the
redraw the old netlists were kept, and each new netlist was compared once with its old one by a
throwaway script that matched ports, devices, models, sizes and the nets on each terminal, up to
the names of internal nets. tamis_drv, tamis_drvcm and tamis_cdac came out identical line for
line, and tamis_rst identical to the old tamis_sw. tamis_cmp (27 devices) and tamis_det (36
devices) came out identical up to renamed internal nets. The comparison caught one error in a
first draft of tamis_det, which joined the XNOR's output to DLY. tamis_dly was redesigned at the
same time and has no old netlist to match. The later changes to tamis_cmp (40 fF integration
capacitors) and to tamis_sw are separate, deliberate edits described above.

## The delay bench probed a node the redrawn detector no longer has

Bench ``dly_td`` started the detector's capture flop with ``.ic v(xdet.s1)=1.0``. Redrawing
tamis_det renamed its internal nets, and the extracted detector has no ``s1`` either, so ngspice
warned of an initial condition on a node that does not exist and signoff voided the run at every
corner (seen in the crossings run at ss_1v32_m20). The bench now sets ``.ic v(meta)=0`` on the
detector's output port, which selects the same state of the flop and keeps its name through
extraction.

## make tran also ran the mismatch samples

With the row ``codes_mismatch`` on bench ``tran``, ``signoff sim`` at one corner also ran the
eight mismatch samples, so ``make tran`` took eight more whole-converter runs. The target now
passes ``--samples 0``, and the samples run only in the whole sign-off.

## The offset shift missed on the drawn core

Row ``offset_shift`` read 13.5 mV on the drawn comparator and detector (CI run of d6be39a,
extracted) against 9.5 mV. Four design-time runs of ``signoff sim signoff/tamis.toml cmp_offset
--schematic --corner tt_1v20_27 --samples 30``, on scratch copies of the schematic netlist, gave
the shift on the schematic: 7.73 mV as drawn, 7.64 mV with a pair of 5/0.3 um in place of
2.5/0.3 um, 5.70 mV with the cross-coupled pairs at twice W and L (PMOS 2/0.26, NMOS
1.2/0.26 um), and 5.72 mV with both. The shift comes mostly from the latch's mismatch, and the
drawn core adds a systematic part. Attempts on the drawn core (``cmp_offset``, tt_1v20_27, 30
samples, extracted):

| attempt | nominal offset at 56 mV and 0.5 V | offset_shift |
|---|---|---|
| as drawn | -3.33 and -1.45 mV | 13.5 mV |
| cross-coupled pairs at twice W and L, drawn as two units a side | not run | 9.51 mV |
| and the detector's op and on devices mirrored, their tracks side by side | -2.84 and -1.18 mV | 8.83 mV |

The last is kept. Two further changes to the layout left the nominal offset as it was and were
not kept: the comparator's latch tracks reordered so that op and on have mirrored neighbours
(shift 1.68 against 1.66 mV without mismatch), and the detector's XNOR PMOS turned round so
that both gate straps pass xm.

## The dither unit cost the redundancy of d4

The dither that the weight estimation needs was first a 1 Cu cap_cmim on each bridge node, the
same as the dummy, its bottom plate taken from VCM to ground on the P side after a forced
decision when the LFSR's dither bit is 1 and held at VCM on the N side, so that both bridge nodes
carry the same load. That unit on x made the MSB array heavier against the LSB array: d4 went
from 37.7 to 39.7 internal LSB against 63.2 for the later decisions, so its redundancy fell from
12.7 to 11.7 LSB either way (``tools/weights.py``, tt_1v20_27, schematic array with the
extracted comparator). The controller's testbench then showed a forced wrong decision 12 LSB from
the threshold going past the redundancy at every armed decision, where the first review's case
needs it absorbed.

The smallest unit that the kit's rule MIM.f allows is the array's own, and a MOS capacitor on x
would make the LSB weights depend on the voltage of x. The dither unit is now two units in
series, about 0.6 Cu on x, with their middle reset to VREF by a tamis_rst while sampling, because
a floating middle left ngspice without an operating point (every gmin and source stepping
failed, and the run went on from a transient start). Its bottom plate swings from VDD to ground,
for a step of 1.27 mV against 1.36 mV for one internal LSB (``stepd_mv`` and ``step9_mv`` in
``cdac_weights``, tt_1v20_27), so the dither is 0 or 0.94 LSB with equal odds, 0.47 LSB rms.
d4 now weighs 39.0 internal LSB, a redundancy of 12.1 LSB either way, and the nominal weights
and code scale were regenerated from that run. That is still short of the case: at d1 to d4 the
forced wrong decision 12 LSB from the threshold gives the right code, but every later decision
is equal and valid falls (bench ``logic``, tt_1v20_27, 8 failures). The case needs about 13 LSB,
which the plan had before the dither unit. Taking it back means less capacitance on x, for example
the dummy as two units in series swung from VREF, or a smaller bridge-node reset switch, and row
``logic_bench`` stays in the pending list until then.

## The redundancy of d0 to d4 came back with a larger bridge

The redundancy of d4 is half of what the decisions after it span beyond its own weight,
(63.2 - w4) / 2 internal LSB, and d0 to d3 have about the same, because their units are binary.
w4 is four times the ratio of all the capacitance on x to the bridge, so every femtofarad on x
costs redundancy. With the dither unit it was 12.1 LSB, where the first review's case needs the
forced error of 12 LSB, the dither and about 1 LSB for the later decisions to differ, about
13.5 LSB. The dither also lowered only the P side, by 0.94 LSB on half the events, so it was
not zero-mean.

The candidates below ran in scratch copies of ``cdac_weights`` at tt_1v20_27 (not kept). The
dither column is each side's step against one internal LSB.

| candidate | redundancy of d4, LSB | dither a side, LSB |
|---|---|---|
| as built: 2 Cu bridge, transmission-gate resets, two units from VDD | 12.10 | 0.94 |
| three units in series from VREF, transmission-gate resets on both middles | 12.17 | 0.36 |
| the same with a 0.15/0.13 um PMOS reset on the middles | 12.35 | 0.62 |
| two units from VCM with a 0.15/0.13 um PMOS reset on the middle | 12.20 | 0.49 |
| and a 0.3/0.13 um PMOS reset on x | 12.66 | 0.49 |
| and the bridge as two 1.17 um squares | 13.34 | 0.49 |
| two 1.2 um squares | 14.12 | 0.49 |
| two 1.23 um squares | 14.83 | 0.49 |
| two 1.2 um squares, both resets 0.15/0.13 um PMOS (kept) | 14.16 | 0.49 |

The full transmission gate of the old tamis_rst put about 0.56 Cu on the dither unit's middle,
which divided the dither step, and its NMOS does nothing at a VREF reset, because VREF sits
within 0.08 V of VDD at ss_1v08_m20. tamis_rst is now a 0.15/0.13 um PMOS with its own
inverter, on x and on the middle alike. Trimming x reaches 12.7 LSB at best, so the bridge had to
grow. Two 1.2 um squares make 2.19 Cu by the kit's area and perimeter terms, and d0 to d4 then
have 14.2 to 14.5 LSB at tt_1v20_27, 14.2 to 14.4 at ss_1v08_m20 and 14.0 to 15.1 at
ff_1v32_85 (``tools/weights.py``, schematic array with the drawn comparator). The full scale
stays at 0.86 V differential peak. The weight sum falls from 1268 to 1141 internal LSB, so the
code scale is now 1023/1170. Two 1.23 um squares would give 14.8 LSB for 4 % fewer internal
steps.

Each side now has its own dither unit, swung from VCM by the dummy's driver tamis_drvcm, and the
controller lowers P's on a dither bit of 1 (DITHP) and N's on 0 (DITHN). The dither is plus or
minus 0.485 LSB, 0.484 to 0.486 at the three corners, so its sigma is within 0.02 LSB of the
specification's 0.5 LSB. Bench ``logic`` now runs the first review's case, 12 LSB from the
threshold, for each dither bit and sign at every armed decision (20 cases), and gives 0 failures
at tt_1v20_27 (``signoff sim signoff/tamis.toml logic``, run on the merged design).

A bridge that is not a whole number of units is calibrated like any other weight error, because
the estimator measures d0 to d4 against the LSB array, and the model takes its value in units and
its mismatch from each bridge capacitor's own area.

## Row dither_idle counted a start-up glitch

With the two dither controls, bench ``tran`` printed two dither pulses in a normal conversion at
tt_1v20_27 and ss_1v08_m20 (``signoff sim``, one corner each). Both were the kit buffers'
start-up glitch at the first few picoseconds of a run under uic, which peaked at 0.612 V on
DITHP and 0.608 V on DITHN at tt_1v20_27, just above half the logic supply where the bench
counts an edge. The single DITH of the earlier design had the same glitch just below it. A dither
pulse lasts from its decision to the end of the frame, hundreds of ns, so the bench now counts
only pulses of 20 ns or more, and a pulse still high at the end of the run. Its tests add the
glitch to every dither wave.

## Two planted faults needed new context

The bridge fault's patch named the old 1.145 um bridge capacitors, so it no longer applied once
the bridge was two 1.2 um squares. It was written again against the new schematic, and a copy
with it applied gave 32.1 dB at tt_1v20_27 on row ``sndr_cal_tt`` (model bench, 100 draws, not
kept). The comparator's LVS fault applied only with a fuzz of 2 lines, because its context had
moved in an earlier change to the layout script, and it was written again so that `git apply`
takes it as it is.

## ngspice read vddd on the controller's interface as a parameter

With the estimator's outputs the subcircuit tamis_logic grew to 107 nodes, with vddd and vss
last. The smoke deck of ``tests/test_ctrl_cosim.py`` then showed every control stuck near 0 V,
although the digital outputs of d_cosim toggled. ngspice reads at most 99 nodes of a subcircuit
line as nodes, and past that it took vddd for the parameter of the same name, so the output
buffers had no supply. A scratch deck with a resistor subcircuit, which was not kept, showed the
same change between 98 and 99 nodes ahead of vddd. The supplies now come before the sixteen
event-count nodes, and ``spice/tamis_logic.spice`` says why.

## The sampling switch distorts a near-Nyquist tone at ss

At ss_1v08_m20 the model bench gives 47.3 dB mean minus 3 sigma for the 497.8 kHz tone against
51.2 dB for the 2.7 kHz tone over 500 draws (`make cal SEEDS=500`, model, block simulations on
the schematic switch and arrays with the extracted comparator, detector and delay). An earlier
version of the model, which took both sides' steps from the P side, calibrated every draw and
gave 48.3 dB at 497.8 kHz against 57.5 dB at 2.7 kHz. The model samples each side of a moving
input through (1 kOhm + Ron(V)) times the top plate's capacitance, and the sampling switch's
Ron varies by 57 kOhm over 0.06 to 0.94 V at ss_1v08_m20 (row ``ron_variation``), so the
near-Nyquist tone carries a third harmonic that calibration cannot remove. The fix is a
sampling switch sized for ss with its hold leakage at ff_1v32_85 cancelled, as review finding
B2 asks. Until tamis_sw is resized, row ``sndr_cal`` misses at ss_1v08_m20 together with row
``ron_variation``, whatever calibration does.

The switch is now bootstrapped (see 'The sampling switch is a bootstrapped T-switch'), and its Ron
varies by 1.98 kOhm at ss_1v08_m20. The model bench there gives 55.97 dB calibrated, with
55.99 dB for each tone alone, so the near-Nyquist tone no longer limits it (``signoff sim
signoff/tamis.toml model --corner ss_1v08_m20 --samples 0 -j 1``, 500 draws, model).

## The comparator's inputs load the two top plates unequally

The extracted tamis_cmp carries 7.6 fF from inp to ground in reset against 4.3 fF from inn, at
every common mode from 56 mV to 0.9 V (a scratch AC deck on the extracted comparator and
detector at tt_1v20_27, not kept). Bench ``model_cdac``, with both arrays floating on the
comparator as in the converter, then finds top plates of 81.6 and 78.3 fF and every N-side step
4.3 % larger than the P side's at tt_1v20_27. A one-conversion copy of bench ``tran`` (not
kept) shows the same: d0's N step is 442.6 mV at -0.16 V and its P step 424.0 mV at +0.16 V.

The six static codes of ``tran`` sit about 10 codes above a model that takes both sides from
the P side, because the N side's longer steps add an offset of half their excess. Worse, d0's
N step exceeds by about 3.3 mV what the P side's later decisions can take back. Inputs from
about -2.6 mV to 0 V then all give the code of d0 at 0 with every later decision at 1, and
every d0 forced to 0 near its threshold goes past the redundancy. The estimator drops four
such events and raises retrim, so d0 is never estimated and the calibrated SNDR equals the
uncalibrated one on every draw (model bench, `make cal SEEDS=500`).

The fix is an equal load on both top plates: about 3.4 fF more on TN, or a comparator whose
two inputs carry the same wiring. In a scratch copy of ``model_cdac`` with 3.37 fF added to TN
at tt_1v20_27, the two sides' d0 steps agreed within 0.02 mV, and the model gave a calibrated
mean minus 3 sigma SNDR of 56.9 dB over 100 draws without a retrim. The assembly then carried a
cap_cmim of 1.435 um square (3.38 fF) from TN to ground, and so did the benches that build both
top plates on the comparator (``model_cdac`` and ``sw_leak``), until the comparator was redrawn
with equal input wiring (see 'The comparator's inputs were redrawn with equal wiring').

## b0 one unit short of binary, tried and reverted

Before the cause of the longer N-side steps was found, b0 was cut to 15 Cu so that d0's later
decisions could take its step back. The model bench then calibrated every draw at tt_1v20_27
(56.4 dB mean minus 3 sigma over 500 draws, design-time run, not kept). The unequal input
wiring of the comparator was the cause, so b0 went back to 16 Cu and TN got its balance
capacitor instead, which also removes the offset that the longer N-side steps gave.

## Two planted faults stopped working

The first CI run with the dither unit's middle reset (commit 3b9b723) failed signoff's fault
check twice. The reset fault's patch no longer applied, because its context held the lines that
the middle reset had moved, so it was written again against the assembly. The bridge fault
edited the array's schematic, but the fault's copy simulated the netlists already built, so the
model saw the 2 Cu bridge and the row passed. The fault now has ``build = "make netlists"``.

## make logic stopped before the flow

``make logic`` ran the testbench and then the flow as prerequisites, so a missed row of the
testbench stopped make before the flow ran (clean clone of c9a3ca5). The recipe now runs both
parts and fails at the end when either failed.


## CI took 32 to 35 minutes

`.ci/run` took 35 min 13 s on commit c9a3ca5 and 31 min 53 s on the first commit of the larger
bridge, against the 30 minutes that CI aims at. The rows of `signoff run signoff/tamis.toml`
added up to some 160 minutes of runs on 8 cores, two thirds of them transients of the whole converter
(bench ``tran`` at three corners and eight mismatch samples, ``agree``, ``wake``, ``power`` and
``meta``), and signoff starts the runs in the order of the rows, the specification's first.
The three runs of ``dly_td`` and the eight mismatch samples therefore started only after the
thirty samples of ``cmp_offset``, and ``dly_td`` ran alone at the end for about 8 minutes.

Each change below was checked in a scratch copy of the run's own deck before it was kept:

| change | effect, CPU time of one run | figures |
|---|---|---|
| whole-converter transients stepped at most 1 ns, not 0.2 ns | ``tran`` at tt_1v20_27 from 341 to 261 s | the same codes at every corner |
| ``cmp_offset`` trials of 12 ns from 30 ns, clocked 2 ns after the operating point | 37 to 21 s | the same offsets in every sample checked (30 at 20 ns, 3 at 12 ns) |
| ``dly_td`` threshold search clocked 2 ns after the operating point | search from 318 to 215 s | the same thresholds at the three corners |
| ``dly_td`` delay run stepped at most 100 ps, not 50 ps | delay run 12 % shorter | no Td moved by more than 9 ps |
| project rows with ``dly_td`` first, then the mismatch samples and ``meta`` | the longest runs start together | none |
| the two configurations signed off side by side, pytest on 8 workers | about 1.5 minutes | none |

Two further changes were tried and not kept. A relative tolerance of 2e-4 or 5e-4 in the
whole-converter decks cut ``tran`` to 215 or 169 s with the same codes at tt_1v20_27, but it
loosens the accuracy of every residue by the same factor. A threshold search in ``dly_td``
stepped at 100 ps moved the thresholds by up to 24 uV and lowered ``step_efolds`` from 1.061 to
0.953, which would make row ``td_step`` easier to meet for a reason that is not the circuit's.
The clean-clone run of commit ea0c340 then took 26 min 56 s, before ``meta`` was moved up
among the rows.

## CI took 52 minutes on a slower host

On the host of this project's later sessions, `.ci/run` on a clean clone of commit db6a0ad ran
for 52 minutes and failed: bench ``model`` at ss_1v08_m20 and ff_1v32_85 had converted 400 of
its 500 draws when signoff's 10-minute time-out stopped it, so rows ``sndr_cal`` and
``sndr_uncal`` had no value there. The design had not changed; the host had. The same rows of
`signoff run signoff/tamis.toml` took 2563 s against 1191 s on the host of commit f9590c6, and
pytest's 287 tests 175 s against 70 s. The model bench spends about 400 s in its block
simulations (``model_dly`` 164 s, ``model_cmp`` 125 s, ``model_cdac`` 92 s at ss_1v08_m20) and
about 200 s in its draws.

Fix: `signoff/tamis.toml` sets ``patience = 2``, which signoff documents for long runs and which
doubles every tool's time-out; no bench, draw count, corner or sample changed. The CI time is
not mended by that: the runs of the tamis rows add up to 19,575 s of one core on this host, so
8 cores cannot end them in under 41 minutes, and `ci_time` stands on the pending list with
those figures until the whole-converter transients are made cheaper. In the clean-clone run of
commit 3d8ed87, which was green in 49 min 21 s, the runs of the tamis rows added up to 17,784 s,
of which the whole-converter transients (benches ``tran`` with its mismatch samples, ``agree``,
``wake``, ``power``, ``meta`` and ``x_range``) took 10,426 s, or 59 %.

## The comparator's inputs were redrawn with equal wiring

In the first drawn comparator, the input quad M1 M2 M2 M1 gave each outer inp gate its own
column, while the two inner inn gates shared one column on the centre line. The inp track ran
between the two outer columns, about 6 um, and the inn track was a short stub under the shared
column. inp therefore carried about twice the metal of inn, most of it facing the vdd shields of
its track and the n-well.

The input row now holds a third dummy in the middle (DL M1a M2a DC M2b M1b DR). Each input
device has its own gate column, placed between the device and a dummy, so every input column
has a tail column 0.51 um on one side and a dummy's vdd column 0.47 um on the other, for inp
and inn alike. Both input tracks span the outer columns, with the same shields above and below
and the same columns crossing them. The dummies' gates are tied up to the vdd rail on Metal1
and need no column. The inn port is labelled at the right end of its track, the mirror of inp.

A first version also ran the inp columns on to the inn track, so that all four input columns
had the same length and both tracks were crossed alike. It gave inp 0.14 fF more than inn,
because Magic extracts fringe capacitance over an 8 um side halo and the lower ends of the two
inn columns, 1.6 um apart, shield each other, while the inp columns have open space outside
them. The inp columns now stop at their own track, and inn's longer columns make up for that
open space to within 0.05 fF.

The input capacitances below come from a scratch AC deck (not kept) on the comparator and
detector as extracted by `signoff run signoff/core.toml`, at tt_1v20_27 with clk low. One input
carries 1 V of AC at 1 MHz, and the other sits at the same DC level without AC, so each figure
includes the coupling between the two inputs. The earlier section quotes capacitance to ground
(7.6 and 4.3 fF), which is why its figures are lower.

| layout | common mode | inp (fF) | inn (fF) | inp less inn (fF) |
|---|---|---|---|---|
| before, commit 8ef07d2 | 56 mV | 7.928 | 4.558 | 3.370 |
| before, commit 8ef07d2 | 0.9 V | 8.011 | 4.641 | 3.370 |
| after, commit 61ab7d0 | 56 mV | 8.623 | 8.673 | -0.050 |
| after, commit 61ab7d0 | 0.5 V | 8.645 | 8.694 | -0.050 |
| after, commit 61ab7d0 | 0.9 V | 8.706 | 8.755 | -0.049 |

The difference moves by less than 1 aF over 56, 100, 200, 300, 500, 700 and 900 mV. Each top
plate now carries about 0.7 fF more than inp did before.

The balance capacitor on TN is gone from the assembly, ``model_cdac`` and ``sw_leak``, and no
balance replaces it, because 0.05 fF is 0.06 % of a top plate. The model now refuses an array
whose two d0 steps differ by more than 0.1 % of their mean. Bench ``model_cdac`` (run by
``MODEL_DRAWS=2 signoff sim signoff/tamis.toml model --corner CORNER --samples 0 -j 1``,
extracted core with the other blocks' schematics) gives:

| corner | stepp0 (mV) | stepn0 (mV) | P less N | top plates P and N (fF) |
|---|---|---|---|---|
| tt_1v20_27 | 417.983 | 417.714 | +0.064 % | 82.62, 82.67 |
| ss_1v08_m20 | 421.576 | 421.346 | +0.055 % | 89.10, 89.15 |

In those two-draw runs no draw asked for a retrim. The controller's nominal weight table was not
regenerated with this change.

The comparator's benches on the extracted core after the change:

| bench and command | figure |
|---|---|
| ``signoff sim signoff/tamis.toml cmp_noise --corner C --samples 0`` | 0.346, 0.275 and 0.449 mV at tt_1v20_27, ss_1v08_m20 and ff_1v32_85 |
| ``signoff sim signoff/tamis.toml cmp_tdec --corner ss_1v08_m20 --at temp=-20,85 --samples 0`` | 4.56 ns at -20 C, 4.78 ns at 85 C |
| ``signoff sim signoff/tamis.toml cmp_dr2 --corner ss_1v08_m20 --samples 0`` | margin 2.31 ns (19 mV at 0.5 V decided in 13.64 ns) |
| ``signoff sim signoff/tamis.toml cmp_offset --corner tt_1v20_27`` | offset_shift 7.38 mV (3 sigma of 30 samples), offset sigma 4.29 mV |
| the same with ``--samples 0`` | nominal offset -2.72 mV at 56 mV and -1.12 mV at 0.5 V |

The nominal offset moved by about 0.1 mV from the -2.84 and -1.18 mV of the previous layout, so
the input wiring was not a large part of it.

## The whole-converter transients took half of CI

On this host the whole-converter transients took 59 % of the tamis rows' 17,784 s of one core
(see 'CI took 52 minutes on a slower host'). ngspice's own statistics of one run of bench
``tran`` at tt_1v20_27 put 91 % of its time into loading the devices, with 185,093 Newton
iterations over 42,859 accepted and 13,993 rejected steps. Two causes were found, in scratch
copies of that run on the commit 8ef07d2 netlist (not kept):

1. The circuit holds XSPICE devices (the controller's bridges and d_cosim), so ngspice lowers
   the truncation tolerance trtol from 7 to 1 for the whole circuit. The control variable
   ``xtrtol`` sets another value. With 1, with 2, and with 1 and steps of at most 0.25 ns
   (62,806 steps, 853 s), the six codes were 29, 219, 406, 594, 783 and 973. With 3 and with 7
   three codes moved by one (30, 407 and 972). trtol 2 takes 154,344 iterations, 17 % fewer than
   1.
2. The controller's 31 outputs left through kit buffers, 132 of the converter's 330 MOS devices.
   With trtol 2, two runs side by side took 607 s with every buffer and 396 s with the 29 plate,
   Td select, power-down and dither buffers taken out, and both gave the codes above. SMP and
   CLKC keep their buffers, because the sampling instant and the comparator's clock depend on
   their edges, and Q and META keep their buffers as the comparator's and the detector's load.

Fix: every whole-converter deck sets ``xtrtol=2``, and spice/tamis_logic.spice drives those 29
controls straight from the bridge with its 100 ps edges. Together they take a run of ``tran`` to
about half of its time. The same run on the commit 8ef07d2 netlist with both changes gave the
same eight codes at ff_1v32_85 and moved one at ss_1v08_m20, the -0.8 V input, from 33 to 34. The mismatch samples of row ``codes_mismatch`` run on bench ``codes``,
which is ``tran`` without its two over-range conversions. Bench ``dly_td`` searches its
thresholds over 12.5 mV either way in 11 steps instead of 50 mV in 13, with the same 12 uV
step, because the largest threshold at any corner is 3.6 mV. `make test` runs pytest beside the
sign-off, since the sign-off's last minutes leave cores idle.

In the clean-clone CI run of commit e977404, with the bootstrapped switch, a run of ``tran``
took 507 to 542 s and the eight samples of ``codes`` 261 to 372 s, against 603 to 646 s and 504
to 544 s for ``tran`` and its samples in the run of commit 8ef07d2, with pytest running beside the
sign-off for its first 5 minutes. The whole CI run still took 49 min 15 s. The bootstrapped
switch lengthened the model's block simulations (``model_cdac`` 162 s and ``model_sw`` 88 s at
ss_1v08_m20, against 92 s and about 1 s), which run in benches ``model``, ``agree`` and
``logic``, so each model bench took about 830 s. The planted fault ``bridge_1cu`` then reruns the
model bench at tt_1v20_27 after every row has ended, and the faults took 576 s. Row ``ci_time``
stays on the pending list with these figures.

The clean-clone CI run of commit 3e79466, with the flow's job server fixed, took 28 min 31 s
(faults 288 s). Three changes then took work off the slowest benches without changing a figure:
the model's block decks run side by side (the array and the switch once, the comparator, its
noise and the delay for each set of overrides), so bench ``logic`` no longer simulates the array
and the switch four times; the model bench's 500 draws run ten chunks of 50 in worker processes,
each chunk with its own seeds as before; and the switch's leakage sweeps left ``model_sw`` for a
deck of their own (see 'The model's switch deck found singular matrices at ff'). The model bench
took 147 to 296 s and ``logic`` 290 s, and the faults 159 s, in the clean-clone CI run of commit
b1c464a, which took 24 min 24 s with the figures of the run of 3e79466 (cal_gain moved in its
third decimal, 4.806 to 4.805 dB at tt_1v20_27). Row ``ci_time``
left the pending list.

## The sampling switch is a bootstrapped T-switch

tamis_sw is now two CMOS transmission gates in series from the input (a) to the top plate (b).
While tracking, both NMOS gates sit on node g at the input plus VDD, held there by a boot
capacitor (Cb), and both PMOS gates are at ground. While the switch is open, which includes
power-down, Cb is charged to VDD (its top t through Mpt, its bottom through Mnb), g is grounded
through a cascode (Mnc, gated by VDD, and Mng), and the midpoint between the gates is held at VCM
by Mm. On the rising edge of en the gates first rise to about VDD, because t is joined to g while
Cb's bottom is still grounded. A delayed enable (Mi2's long PMOS into Cd) then joins Cb's bottom
to the input a few ns later, so g rises to the input plus VDD only once the plate has followed
the new input. The falling edge is not delayed, so the sampling instant stays sharp.

| device | W/L, um | role |
|---|---|---|
| M1n, M2n | 0.5/0.13, 0.15/0.13 | boosted NMOS, input side and plate side |
| M1p, M2p | 0.15/0.13 | PMOS of the two gates |
| Mm | 0.15/0.13 | midpoint to VCM while open |
| Cb | cap_cmim 6 x 6 um | boot capacitor |
| Mpt, Mt | 0.3/0.13, 0.5/0.13 | Cb's top to VDD while open, to g while tracking (n-wells on t) |
| Mpx, Mnx | 0.15/0.13 | gate of Mt to VDD while open, to Cb's bottom while tracking |
| Mnb, Mni, Mpi | 0.3/0.13 | Cb's bottom to ground, or to the input on the delayed enable |
| Mnc, Mng | 0.3/0.13 | g to ground through a cascode |
| Mi1 to Mi4, Cd | see the schematic | enb, and the delayed enable (end, endb) |

Bench ``sw_ron`` reads Ron with 1 mV across the closed switch near the end of 150 ns of tracking,
after a 100 ns hold, at nine inputs from 0.06 to 0.94 V (schematic):

| corner | ron_var_kohm | ron_max_kohm | boost at 0.06 V and 0.94 V, V |
|---|---|---|---|
| tt_1v20_27 | 0.75 | 5.67 | 1.13, 1.11 |
| ss_1v08_m20 | 1.98 | 8.47 | 1.02, 1.01 |
| ff_1v32_85 | 0.71 | 5.14 | 1.22, 1.20 |
| ss_1v32_m20 | 0.80 | 4.97 | 1.25, 1.24 |
| ff_1v08_85 | 1.15 | 6.73 | 1.00, 0.98 |
| ss_1v08_85 | 1.60 | 8.97 | 1.02, 1.01 |
| ss_bcs_1v08_m20 | 2.15 | 8.84 | 1.01, 1.00 |
| ff_wcs_1v32_85 | 0.71 | 5.06 | 1.24, 1.22 |

The locked corners come from ``signoff sim signoff/tamis.toml sw_ron --corner CORNER --samples 0``
and the crossings from the same command on ``signoff/crossings/crossings.toml``. The load that
the open switch puts on the top plate (``cload_ff``) is 0.27 to 0.29 fF over these corners,
against 1.24 fF for the plain gate that it replaces (``sw_ron`` at ss_1v08_m20, schematic). With
the NMOS gates driven from VDD instead of Cb (the planted fault sw_boot_vdd), ``sw_ron`` reads a
variation of 740 kOhm at ss_1v08_m20 (run on the schematic with a 0.3 um plate-side NMOS).

Bench ``sw_stress`` runs the two switches on their arrays, drivers and comparator through
alternating full-scale and over-range conversions. The largest gate-to-source or gate-to-drain
voltage of any device in tamis_sw is 1.46 V at ff_1v32_85 (M2n, gate to the plate, 2 ns after en
rises on the over-range sample) and 1.54 V at ss_1v32_m20 (Mpt, gate to t, as en falls), against
1.65 V (``signoff sim signoff/tamis.toml sw_stress --corner ff_1v32_85 --samples 0`` and
``signoff sim signoff/crossings/crossings.toml sw_stress --corner ss_1v32_m20 --samples 0``,
schematic).

## Ron read 30 kOhm from a loose tolerance

The first scratch decks of the bootstrapped switch read Ron up to 30 kOhm near 0.7 V at
ss_1v08_85, with the gate boosted by a full 0.98 V. With ngspice's default reltol of 1e-3 the
midpoint between the two gates is solved only to about 0.7 mV, which is most of the 1 mV across
the switch. With reltol at 1e-6 and vntol at 1e-9 the same switch read 4.1 kOhm at most, and a
single device with its gate held by a source agreed. Benches ``sw_ron`` and ``model_sw`` carry
these tolerances.

## The open switch's operating point did not converge

Every deck that samples through tamis_sw now begins with the switch open. The top plates then
float on off devices, and the operating point failed at ff_1v32_85, 1.32 V, in ``sw_leak``, where
the 0.88 V input's run gave no figure. ``sw_leak`` and ``sw_stress`` therefore start from uic, as
the converter's own benches do, and the hold charges the boot capacitors. ``sw_stress`` also
stopped with a time step too small at 2.2 us at ff_1v32_85, where en and the returning bottom
plates shared one breakpoint. The plates now return 0.2 ns into en's 1 ns edge, and the steps are
held to 0.5 ns, which ran through.

## The midpoint is held at VCM

An open T-switch leaks from its plate-side NMOS into each plate by the plate's own voltage. With
the midpoint at VCM a plate below it sees that NMOS at a gate-to-source voltage of minus its own
voltage, and a plate at 0.06 V takes about 60 pA at ff_1v32_85, 1.08 V, while plates from 0.25 V
up take 1 pA or less. With the midpoint at ground the same device sits at zero gate-to-source
voltage for every plate, and takes 140 pA at 0.06 V and 440 pA at 0.94 V, so two plates that
stand apart leak apart (a scratch deck of the open switch on fixed plates, not kept). In this kit
the narrow lv NMOS leaks about as much at 0.15 um as at 0.3 um, and more from 0.6 um up.

Bench ``sw_leak`` at ff_1v32_85 and 1.08 V with the 0.88 V input alone gave these residues
(schematic, in scratch copies of the bench with the switch's netlist changed, not kept):

| midpoint | plate-side NMOS, um | residue, LSB |
|---|---|---|
| ground | 0.3/0.13 | 0.41 |
| VCM | 0.3/0.13 | 0.27 |
| VCM | 0.15/0.13 | 0.25 |

The switch holds its midpoint at VCM with a plate-side NMOS of 0.15/0.13 um. The figures of the
whole bench are below.

| input, differential | residue at 1.08 V, LSB | residue at 1.32 V, LSB |
|---|---|---|
| 0.30 V | 0.083 | 0.067 |
| 0.60 V | 0.073 | 0.078 |
| 0.75 V | 0.033 | 0.034 |
| 0.88 V | 0.251 | 0.283 |

These come from ``signoff sim signoff/tamis.toml sw_leak --corner ff_1v32_85 --samples 0 --at
vdd=1.08,1.32`` on the schematic. The 0.88 V input keeps its lower plate at 0.06 V until the
plates meet, so row ``leakage`` misses by 0.03 LSB at 1.32 V, down from 0.61 LSB for the plain
gate at one 0.75 V input. The three sizings above are the recorded attempts, and the row stays
open. The sampled differential is 871.8 mV for the 0.88 V input at 1.08 V, slightly below the
input, so the switch no longer adds gain at ff.


## The stretch row cal_gain misses with about 4.9 dB

Row ``cal_gain`` asks the calibration to add 8 dB to the mean-minus-3-sigma SNDR. Bench
``model`` now also converts each draw with its own true weights, the best that any calibration
of the code could do, and prints that figure as ``sndr_true_m3s_db``. With the bootstrapped switch
and the equal comparator inputs (``signoff sim signoff/tamis.toml model --corner C --samples 0
-j 1``, 500 draws, model, block simulations on the schematic switch and arrays with the
extracted comparator, detector and delay):

| corner | uncalibrated, dB | calibrated, dB | true weights, dB | cal_gain, dB |
|---|---|---|---|---|
| tt_1v20_27 | 51.10 | 55.93 | 55.99 | 4.83 |
| ss_1v08_m20 | 51.11 | 55.97 | 56.07 | 4.87 |
| ff_1v32_85 | 51.08 | 55.57 | 55.55 | 4.49 |

The calibration reaches the ceiling within 0.1 dB, so the stretch row is not limited by the
estimator. The ceiling is the noise floor. A hand estimate at tt_1v20_27 gives 58.5 dB for a
-0.5 dBFS sine of 0.576 V rms: quantization of the 1.73 mV output LSB (0.50 mV rms), kT/C of both
82 fF top plates (0.32 mV rms) and the comparator's 0.35 mV. The model's ceiling sits about 2 dB
below that hand estimate, and that part was not traced. On the other side, the kit's unit
(0.87 % sigma) leaves the uncalibrated converter at 51.1 dB, 3.4 dB below its own mean of
54.5 dB.

An 8 dB gain would need a calibrated 59.1 dB, above the noise floor itself. Closing it would take
a lower floor, for example top plates four times larger and a comparator with half the noise,
and a code scale with less headroom than 1023/1170, or a unit with a larger spread, which would
also lower the uncalibrated figure. The array is left as it is, because the row is a stretch
goal and row ``sndr_uncal`` already shows that the converter misses 55 dB without calibration.

## The flow's make raced past its floorplan under make -j2

The clean-clone CI run of commit e977404 ended with exit 2 after 49 min 15 s. Every row met or
stood on the pending list, except the four rows of bench ``flow``, which had no value: ORFS's
make stopped with "No rule to make target ... 2_1_floorplan.sdc". `make test` had just been
changed to run pytest and the sign-off as `make -j2 pytest signoff`, so the sign-off and every
bench under it inherited the job server in MAKEFLAGS, and the flow's own make then ran its
steps in parallel, out of order.

Fix: `make test` starts pytest in the background and the sign-off as a plain sub-make, and
flow/run.sh drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, so that a parallel
make above it can no longer reach the flow.

## Two block decks failed at ff with the bootstrapped switch

Bench ``model`` at ff_1v32_85 stopped twice in design-time runs of `signoff sim
signoff/tamis.toml model --corner ff_1v32_85 --samples 0 -j 1` on the merged design. First,
``model_cdac`` found no operating point with the switches open (every gmin and source stepping
failed), so its transients never ran. It now starts from zero with ``uic``, and its opening hold
charges the boot capacitors; a scratch copy at ff gave d0 steps of 420.603 and 420.226 mV, 0.09 %
apart. Second, ``model_sw``'s bridge-node sweep reported a singular matrix at a closed switch's
boosted gate, which the model's reader treats as a failure. The deck now puts 1e14 Ohm on every
node, which moved no entry of the leakage tables by more than 10 fA in a scratch copy at ff.
A deeper fix would sweep the open switches in a deck without the 49 closed ones.

## A thick-oxide plate-side NMOS met the leakage row and broke agree

Row ``leakage`` missed with 0.311 LSB at ff_1v32_85 and 1.32 V (0.277 at 1.08 V) in the
clean-clone CI run of commit 3e79466, from the 0.88 V input, after the three sizings recorded in
'The midpoint is held at VCM'. Cause: with the midpoint at VCM, the plate-side NMOS of the open
switch sits at a gate-to-source voltage of minus the plate's own voltage, and the thin-oxide
device conducts below its threshold. In a scratch operating point at ff, 85 C (midpoint 0.5 V,
plate 0.06 V, gate and body at ground, not kept), sg13_lv_nmos 0.15/0.13 um took 61.0 pA and
sg13_hv_nmos 0.3/0.45 um took 0.76 pA. The thick-oxide device is weaker: boosted to VDD above
its source at ss, 1.08 V, -20 C, a 0.5/0.45 um one has 13.0 to 25.6 kOhm over 0.06 to 0.94 V,
against 3.7 to 5.3 kOhm for the thin-oxide 0.15/0.13 um (same scratch deck).

Fourth attempt: M2n as sg13_hv_nmos 1.5/0.45 um (commit 7386675, with the nominal weights
regenerated). In `signoff sim` runs on a worktree of commit 42e2b70 with that change alone
(schematic, not kept):

| row | figure |
|---|---|
| leakage, ff_1v32_85 at 1.08 and 1.32 V | 0.057 and 0.048 LSB (0.88 V input: 0.036 and 0.031) |
| ron_variation, tt / ss / ff | 1.48 / 5.29 / 0.76 kOhm (Ron up to 12.9 kOhm at ss) |
| gate_stress, ff_1v32_85 | 1.477 V |
| sndr_cal, ss_1v08_m20 (model) | 55.765 dB, against 55.971 before |

`make crossings` on commit 7386675 met every row of the switch at all five crossings (leakage
0.031 to 0.057 LSB). The residues at the three smaller inputs had one sign for both polarities
(for example -0.048 and -0.042 LSB at 0.3 V, 1.32 V), which mirrored leakage cannot make, since
each polarity's P side stands where the other's N side does.

It failed in the clean-clone CI run of commit a6c26f1 (25 min, exit 2): row ``agree`` gave
2 LSB at ff_1v32_85, the -0.8 V input converting to 34 on transistors and 32 in the model,
where every corner had given 1 LSB with the thin-oxide device. The wide device injects more
charge as it opens, and the model's held levels (``model_cdac``) ran from -9.8 mV at 0.1 V to
-23.1 mV at 0.9 V at ff, against -7.3 to -16.0 mV at tt; the cause of the extra code was not
found in the time left. The device was taken back to the thin-oxide 0.15/0.13 um, with the
weights of commit 42e2b70, and row ``leakage`` stays open with its three recorded sizings and
this fourth. A narrower thick-oxide device would inject less, but Ron scales about as one over
the width, so at 0.6 um row ``ron_variation`` would stand near its 13 kOhm at ss (an estimate
from the figures above, not simulated).

## The model's switch deck found singular matrices at ff

With the thick-oxide plate-side NMOS of the attempt above, bench ``agree`` at ff_1v32_85
stopped: ``model_sw``'s
first operating point found the matrix singular at the open switch's delayed-enable node
(``xoff.x``), and once that had a nodeset, at the gates of the 49 closed switches (open at the
operating point), and the model's reader refuses any such line. The 1e14 Ohm shunt on every node
(see 'Two block decks failed at ff with the bootstrapped switch') did not prevent either. Fix:
the open switches' DC sweeps moved into a deck of their own, ``model_leak``, which holds no
closed switch and no shunt, with a nodeset of VDD on ``xoff.x``. ``model_sw`` keeps the closed
switches, starts its transient from zero (``uic``) and writes its Ron table in a plot of its
own instead of a DC sweep. ``model_leak`` runs in about 2 s and ``model_sw`` in about 35 s at
ff_1v32_85 and ss_1v08_m20 (thick-oxide device), where the one deck took 88 s at ss. Both decks
stay so with the thin-oxide device.

## The model bench stopped where leakage moved a decision

The model bench's hold residue (model/hold.py, in the terms of bench ``sw_leak``) first
compared a conversion with leakage against one without and refused a pair whose decisions
differed. At ff_wcs_1v32_85 in `make crossings` on commit 42e2b70, the leakage of the
thin-oxide switch moved a decision of the -0.88 V input, and the whole model bench exited with
1, so no SNDR was measured there. A decision that leakage moves is the physics, not a fault of
the run. Fix: the leaking conversion replays the decisions of the clean one
(``converter.run(..., replay=)``), as sw_leak's copies do, and the residue is the hold's alone.
