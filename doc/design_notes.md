# Design notes

Each entry is a design failure met while building TAMIS, with its cause and its fix. Figures are
from the schematic unless an entry says otherwise.

## The bridge-node reset switch made the MSB capacitors heavy

The first tamis_sw (NMOS 0.9/0.13 um, PMOS 4/0.3 um, 3.7 fF on its b side) gave d0 a weight of
634 internal LSB and a weight sum of 1293, where the plan has 592 and 1210. The ratio of the MSB
array to the LSB array depends only on the bridge and the total capacitance on x, and the switch
that resets x to VREF loads x with its own b-side capacitance. The switch was shrunk to NMOS
0.5/0.18 um and PMOS 1/0.3 um (1.2 fF), which leaves about 0.8 Cu on x and a weight sum of 1227
at tt_1v20_27 (1224 at ss_1v08_m20, 1234 at ff_1v32_85), from the ``cdac_weights`` bench.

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
