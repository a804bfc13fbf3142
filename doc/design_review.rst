Design review
=============

The plan was read and checked by hand calculation before any circuit existed. Each finding
below was fixed in the plan before design started, and no limit was eased. The last column names
the test or run that covers the case now, or says where it is still open in the pending list. Rows in a configuration are those of ``signoff/tamis.toml``. Figures in the failing
cases are hand calculations, except where a failing case names the run that made its figure.
Figures in the last column come from the whole run of ``signoff run signoff/tamis.toml`` that
``make test`` makes, except the weight sum, which comes from the ``cdac_weights`` bench run by
``tools/weights.py``, and the figures that name their own run. In that run the comparator, the
detector and the delay are simulated extracted in every bench that uses them, and every other
block as its schematic. Figures of the drawn core (13.5 mV in R3, 4.07 in R7) are therefore
extracted, and the others are from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Decisions compare at common modes from 0.50 V (d0) down to 0.09 V (d4), so the PMOS pair
       is 5 to over 100 times slower at d0. One Td trimmed for d4 forces d0 on half of the
       conversions of a +0.2 V input (code 618 instead of 741); one trimmed for d0 gives d1 to d4
       no events.
     - Each of d0 to d4 has its own Td, picked by TDSEL (mirror legs in tamis_dly) and trimmed per
       corner. META acts only at the armed decision, never at d5 to d10, and at none in a normal
       conversion.
     - Bench ``cmp_tdec`` prints td at the five armed common modes (``td_d0_ns`` to ``td_d4_ns``).
       Bench ``tran`` converts with estimation off at every corner, and bench ``meta`` arms d0
       alone with estimation on. The model bench ``model`` takes td(V) at the five armed common
       modes from its own comparator simulation and trims a Td code for each decision at every
       corner (it prints ``td_code_d0`` to ``td_code_d4`` and their windows).
   * - DR2
     - serious
     - At ss, -20 C, 1.08 V a short-channel PMOS pair has -0.05 to +0.07 V of overdrive at d0, so
       a 0.16 V input may take 24 to 100 ns and a forced wrong d0 leaves 80 to 265 LSB of error.
     - Long-channel input pair with a lower threshold, its gate counted in the top-plate
       parasitic. d0 may take two cycles.
     - Row ``dr2_decision``: 19 mV at 0.5 V common mode at ss_1v08_m20 decides within d0's Td
       (bench ``cmp_dr2``).
   * - DR3
     - serious
     - The lower decisions span 26 weight units more than each MSB weight, which tolerates a
       decision error of 13 internal LSB (19 mV) either way, not 26.
     - Redundancy restated as 13 LSB either way, and windows and forced errors budgeted against it.
     - ``tests/test_ctrl_logic.py`` (Icarus): a forced wrong decision 12 internal LSB from the
       threshold at each of d0 to d4 gives the right code. On transistors, rows ``forced_gap``
       (at most 3 LSB) and ``forced_both`` show both forced values of d0 giving mean codes within
       3 LSB of each other. The signed-off logic bench (row ``logic_bench``) repeats the case on
       the model's conversions at each of d0 to d4, for both signs and both dither values, and
       every case gives the right code with valid high. ``tools/weights.py`` prints the
       redundancy, 14.2 to 14.5 internal LSB at tt_1v20_27 (see C5).
   * - DR4
     - serious
     - rst_n cleared the LFSR to 0, which x^9+x^5+1 maps to 0, so every forced value was 0 and no
       weight could be estimated.
     - rst_n loads 9'h1FF, and the state holds through power-down.
     - Rows ``forced_both`` and ``forced_both1`` on transistors, and ``tests/test_ctrl_logic.py``
       (Icarus): both forced values occur after reset in the PRBS9 order, reset restarts the
       sequence, and the state holds through power-down. Bench ``logic`` checks that both forced
       values occur after reset against the model's twin, and its Icarus reset test (row
       ``logic_reset``) finds no output unknown after reset.
   * - DR5
     - serious
     - 64 events per forced value estimate a 0.4 LSB error within 0.05 LSB for one seed in three.
       A dither added at the input is cancelled by the selection of metastable events, and the
       shift truncates.
     - 4096 events per forced value, Wj = (S0 - S1) >> 12 rounded before the shift, six
       fractional bits, dither added to the residue seen after decision j.
     - ``tests/test_model_known.py``: a 0.4 LSB MSB error is estimated within 0.05 LSB, the
       slopes of the mean transfer with 0.5 LSB Gaussian dither are 1.014 and 0.986, and a control
       run with the dither at the input estimates 37.4 as exactly 37.000.
   * - DR6
     - serious
     - A brute-force background calibration of 500 draws at three corners needs 1.6 to 7.8
       CPU-hours.
     - The model draws the residue inside the window and runs only the later decisions.
       Brute force stays a make target.
     - Bench ``model`` calibrates 500 draws by sampling in about 3.5 minutes a corner in CI.
       ``make brute`` runs one brute-force draw a corner, and the document Calibration records
       it against the sampled calibration of the same draw.
   * - DR7
     - serious
     - A code scaled by 1023/1210 wraps once calibration makes the weights heavier (a +0.885 V
       input gives 5).
     - Scale by 1023/1240 and saturate at 0 and 1023, in the controller and the model.
     - Rows ``overrange_hi`` and ``overrange_lo`` (bench ``tran``, +0.95 V and -0.95 V, every
       corner), and ``tests/test_ctrl_logic.py``, where a weight table 5 % heavy saturates at 1023
       without wrapping. Bench ``logic`` checks +0.95 V and -0.95 V against the model's twin. The
       weights generated in commit
       8ced8a8 (``cdac_weights`` at tt_1v20_27, schematic comparator) summed to 1229, not 1210, so
       the scale became 1023/1260 with the same 2.5 % of headroom. The scale now follows the
       weights that ``tools/weights.py`` generates (1023/1171 in ``rtl/tamis_weights.svh``, with
       the bootstrapped switch), and +0.95 V gives 998 until calibration makes the weights
       heavier.
   * - DR8
     - moderate
     - With the kit's mismatch and kT/C at 85 C, the calibrated SNDR is 54.4 to 54.6 dB at the
       0.8 mV noise limit, so a comparator that meets its noise row can fail the SNDR row.
     - Goal of 0.6 mV on the comparator's noise, sine at -0.5 dBFS, kT/C at each corner's
       temperature.
     - The goal on ``cmp_noise.vn_mv`` in ``signoff/tamis.toml``. Bench ``model`` takes each
       corner's comparator noise and kT/C at its temperature, with a sine at -0.5 dBFS (rows
       ``sndr_cal`` and ``sndr_uncal`` at every corner).
   * - DR9
     - moderate
     - A 5 kOhm switch at ss needs 17 um devices and 19 fF on the top plate, and at ff, 85 C its
       hold leakage moves the top plate by 2.3 mV per um of width over a conversion.
     - Ron of 100 kOhm or less from settling alone, small devices above minimum length, the
       switch's load in the weights and its leakage in the model.
     - Bench ``sw_ron`` (Ron over the input range and hold leakage), row ``codes`` at
       ff_1v32_85. At the ff, 1.08 V, 85 C crossing (ff_1v08_85), ``make crossings`` ran
       ``sw_ron`` (7.6 kOhm of Ron variation) and ``sw_leak`` (1.83 LSB against row ``leakage``'s
       0.25 LSB), both schematic, recorded in Crossings, section 'Switch, array, bridge node and
       drivers'. The model takes the switch's hold leakage from its own simulation, and row
       ``agree`` compares it with the transistors at ff_1v32_85. The model's leakage is about two
       thirds of ``sw_leak``'s at ff, because it takes only static currents (pending).
   * - DR10
     - moderate
     - A unit of w = l = 1.14 um is 1.2996 um2, below rule MIM.f (1.30 um2).
     - w = l = 1.145 um, 2.15 fF, sigma 0.87 %.
     - ``tests/test_cdac_sizes.py`` checks every unit of tamis_cdac's netlist until the array is
       drawn.

Second review
-------------

The plan and the specification were read a second time, which raised four more cases. None was
simulated when it was raised.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - serious
     - Estimates replace the weights one at a time from d4 to d0. On a die whose MSB capacitors
       weigh 1 % more against the LSB array, W1 to W4 are updated long before W0, and the mixed
       set gives an error step of about 5 codes at mid-scale, worse than no calibration, and is
       held through power-down.
     - New estimates go into a second register set that only the estimator uses, and W0 to W4
       are copied to the code calculation in one step once W0 is complete.
     - Bench ``logic``: a full estimation from d4 to d0, with power-down in the middle, checks
       that the code keeps the old set until C0 to C4 take E0 to E4 in one clock, against the
       model's twin bit for bit.
   * - SR2
     - serious
     - Td trimmed at 1.20 V and a supply that falls to 1.08 V during a long estimation slow the
       pair at d0 so much that META is set for residues beyond the 13 LSB redundancy, so forced
       bits give wrong codes and a W0 about 18 LSB low is stored.
     - A conversion in which every decision after the forced one is equal is marked invalid,
       forcing stops, that target's sums are cleared and a retrim is requested.
     - Bench ``logic``: Td trimmed at 1.20 V and run at 1.08 V (windows from the model's block
       simulations) gives conversions past the redundancy with valid low, four drops, then the
       sums cleared, forcing stopped and retrim held until cal_en falls.
   * - SR3
     - serious
     - The sampling switch was budgeted for static settling only. A Ron that varies from 20 to
       100 kOhm over the signal varies the tracking delay by 6.4 ns and gives about -48 dB of
       third harmonic for a 0.84 V, 400 kHz sine, while every bench uses static inputs.
     - The switch's Ron against voltage at each corner goes into the model, the SNDR rows run
       near Nyquist, and the variation of Ron is budgeted at about 13 kOhm.
     - Row ``ron_variation`` (bench ``sw_ron``, at most 13 kOhm at every corner), met at tt and ff
       and open at ss_1v08_m20 with 57 kOhm. Bench ``model`` samples a near-Nyquist tone through
       the simulated Ron(V), and the worse tone sets the SNDR rows. Row ``sndr_cal`` misses at
       ss_1v08_m20 for that reason (pending).
   * - SR4
     - moderate
     - The comparator's noise was tied to no common mode, and at the 0.5 V bench default the pair
       integrates long and reads its lowest noise, while d5 to d10, which set the SNDR, compare
       at 79 to 56 mV.
     - The noise is taken at the common modes of d5 and d10 (79 and 56 mV), the larger binds, and
       that figure feeds the model.
     - Bench ``cmp_noise`` prints both (``vn79_mv``, ``vn56_mv``) and the larger as ``vn_mv``.

Review of the first circuit
---------------------------

The landed circuit was checked through its rendered schematics, its waveforms and a crossing run,
which showed seven faults in the circuit and its benches. Each was repaired in the circuit or the
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The leaf schematics were grids of devices joined only by net labels. Rendered, tamis_cmp
       showed 25 transistors and 2 capacitors on a grid and no StrongARM, so the circuit could
       not be read from its drawing.
     - Every leaf is redrawn with wires, supplies at the top and ground at the bottom, signal
       from left to right, differential halves mirrored, and the reason for each size beside
       its device. Each new netlist was compared once, device by device, with the old one.
     - The comparisons are recorded in the design notes, section 'The leaf schematics were
       netlists drawn as grids'. The drawn core passes LVS against its schematics in
       ``signoff run signoff/core.toml``.
   * - R2
     - serious
     - The sampling switch's Ron varied by 57 kOhm at ss_1v08_m20 against 13 kOhm (bench
       ``sw_ron``, schematic), so a sine near Nyquist would have a third harmonic near -49 dBc.
       One cell both sampled the top plates and reset the bridge nodes, where a larger switch
       moves the MSB-to-LSB ratio.
     - The reset is its own leaf, tamis_rst. Three sizings of tamis_sw met or neared the Ron row,
       but each injected enough channel charge onto the top plate, or added enough capacitance,
       to put +0.8 V beyond the top code at ff_1v32_85. tamis_sw keeps its small sizes.
       Opposite-input dummy switches against the hold leakage cancel only once the plates have
       met and cost full scale, so they are left out.
     - Row ``ron_variation`` (bench ``sw_ron``) is open at ss_1v08_m20 with 57.3 kOhm and row
       ``leakage`` (bench ``sw_leak``, at most 0.25 LSB at ff_1v32_85, 1.08 V and 1.32 V) with
       1.91 LSB. Both are listed in ``signoff/pending``, and the attempts are in the design notes,
       sections 'The switch's Ron varies by 57 kOhm at ss' and 'Hold leakage moves the residue by
       about 2 LSB at ff'. A flat Ron needs a bootstrapped switch or bottom-plate sampling.
   * - R3
     - serious
     - The offset was searched at 56 mV only, while d0 to d4 decide at 0.50 to 0.09 V, and a
       shift of the offset between those common modes is spent out of the 19 mV redundancy.
     - The same sample is searched at 0.5 V too, and the shift is printed.
     - Row ``offset_shift`` (bench ``cmp_offset``, mean plus 3 sigma over 30 samples, at most
       9.5 mV), with known-answer tests in ``tests/test_cmp_offset.py``. The core as first drawn
       read 13.5 mV (extracted). With longer cross-coupled pairs and the detector's op and on
       devices mirrored it is met on the extracted core (see the design notes, 'The offset shift
       missed on the drawn core').
   * - R4
     - moderate
     - ``forced_gap`` read 2 LSB at tt from 5 and 3 events (bench ``meta``, tt_1v20_27,
       schematic core), and no run said whether that was the nominal W0, the quantisation of so
       few events or the offset across common mode.
     - Bench ``meta`` at tt_1v20_27 on the schematic core gave 498 on every conversion forced to
       1 and 500 on every one forced to 0 (the design notes, section 'The forced paths of d0
       differ by 2 LSB'). The transient is noise-free, so the codes of one forced value do not
       spread and more events cannot refine the gap. Offset across common mode cannot cause it,
       because both paths decide d1 to d10 at the same common modes. The gap is W0 in the
       conversion less the nominal W0, within the 1 LSB of two codes' rounding.
     - Bench ``meta`` prints ``code_spread_lsb`` beside ``code_gap_lsb``. Row ``forced_gap`` (at
       most 3 LSB). ``tests/test_post.py`` tests both figures.
   * - R5
     - moderate
     - ``two_cycle_d0`` stood in the pending list, though it is a contingency of the plan and not
       a part: d0 decided with 2.9 ns to spare at ss_1v08_m20 (bench ``cmp_dr2`` on the schematic
       core, before the core was drawn).
     - It is taken off the list once d0 decides within its Td at every crossing.
     - Bench ``cmp_dr2`` at each crossing, recorded in Crossings, section 'Comparator, delay and
       power-down', and row ``dr2_decision`` at ss_1v08_m20.
   * - R6
     - moderate
     - The ``pd`` post script counted crossings of PD, and from a start with ``uic`` the kit buffer
       crossed twice in the first 10 ps at tt_1v20_27 (bench ``pd``, schematic), so the bench ran
       only at ff_1v32_85.
     - Power-down entry is taken after reset is released, and a later exit is refused.
     - ``tests/test_post.py`` (a start-up glitch, a second entry, a missing reset). ``pd`` ran once
       at tt_1v20_27 and ss_1v08_m20 with ``signoff sim`` (2.68 and 0.81 nA, extracted core,
       commit 7d1605e), runs at ff_1v32_85, its row's corner, in the whole run of ``signoff run
       signoff/tamis.toml`` (95.8 nA), and ran at every crossing in ``make crossings``
       (Crossings, section 'Comparator, delay and power-down').
   * - R7
     - serious
     - Three SEL bits gave Td steps of about a factor of 2 near d0, while one e-fold of the
       comparator's regeneration is 0.08 ns at ff_1v32_85 to 0.7 ns at ss_1v08_m20 (bench
       ``cmp_tdec`` at 1 mV and at 0.1 mV, schematic core), so no trim could place a metastable
       window between 0.3 and 5 LSB.
     - tamis_dly has a six-bit code for each armed decision: a current DAC of ten base units and
       a four-bit fine part, and two bits of ramp capacitance. The controller's tdset carries
       five six-bit codes.
     - Row ``td_step`` (bench ``dly_td``, the largest step at an armed decision's Td at most two
       e-folds) was met at every corner with the schematic comparator (1.31, 1.10 and 1.76,
       before the core was drawn). With the drawn comparator it first read 4.07 at tt_1v20_27,
       because the bench applied its inputs about zero rather than about the drawn comparator's
       offset threshold. The bench now searches the threshold first, and the row is met on the
       extracted comparator, detector and delay at every corner (see the design notes, 'The
       delay bench measured regeneration from zero, not from the threshold').
       ``tests/test_ctrl_logic.py`` checks that only the armed decision's code reaches TDSEL in
       its cycle.

Third review of the plan
------------------------

The updated plan was read again with the first circuit's simulated figures, and checked by hand
calculation only.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - Td grows with the supply while the comparator speeds up, so a trim at 1.08 V, -20 C and a
       rise to 1.32 V or 85 C closes the window. No events arrive, and without a flag the die
       keeps its nominal weights.
     - The controller counts conversions since the target's last event and raises retrim past
       about 16 expected intervals. The event count is an output for the host's trim.
     - Bench ``logic``: Td trimmed at 1.08 V, -20 C and run at 1.32 V, 85 C (windows from the
       model's block simulations at those conditions) gives no events, and retrim rises from the
       stall count. The event count is checked against the model's twin.
   * - B2
     - serious
     - Ron varied by 57 kOhm at ss (bench ``sw_ron``, schematic), so the calibrated SNDR near
       Nyquist would land near 49 dB, and a switch 4.4 times wider leaks 4.4 times more at ff,
       85 C.
     - tamis_sw is sized for ss and its leakage is measured as a differential residue error.
     - Rows ``ron_variation`` and ``leakage``, both open (see R2). Bench ``model`` takes the
       near-Nyquist tone, and row ``sndr_cal`` misses at ss_1v08_m20 (pending).
   * - B3
     - serious
     - The dither was in the model only, so d4's estimate on transistors would be off by 0.2 to
       0.3 LSB at ss while the planned model would report 0.006 LSB.
     - The dither is built in the circuit, a small element on x switched by a spare LFSR bit
       while estimating.
     - The dither unit on each bridge node (two cap_cmim units in series), its step on
       transistors in ``cdac_weights`` (``stepd_mv``), rows ``dither_idle`` (no DITHP or DITHN
       pulse in a normal conversion, every corner) and ``dither_active`` (bench ``meta``,
       tt_1v20_27), and bench ``model``, which takes both sides' steps from its own array
       simulation.
   * - B4
     - serious
     - The code scale was stated three ways, so the model and the controller could differ by up
       to 15 codes and internal-LSB estimates would make d0 to d4 23 % heavy.
     - One unit for the weights, L and the estimates, output LSB with six fractional bits, and
       the only scale in the generated nominal table.
     - ``rtl/tamis_weights.svh`` holds the code's weights in that unit, generated by
       ``tools/weights.py``. Bench ``logic`` checks the controller against the model's twin bit
       for bit (row ``logic_twin``), and row ``agree`` compares the model with the transistors on
       the six codes at every corner.
   * - B5
     - serious
     - Three TDSEL bits moved the window by e^5 or more a step, so no trim placed it inside the
       redundancy at every armed decision.
     - Td steps of at most two e-folds at each armed decision and corner, and a window target of
       0.3 to 5 LSB.
     - Row ``td_step`` on the extracted delay at every corner (see R7). Bench ``model`` trims a Td
       code for each armed decision at every corner and prints its window.
   * - B6
     - moderate
     - The planted 1 Cu bridge was aimed at ``sndr_uncal``, a max row that a worse array passes
       more easily, so it could never be caught.
     - The fault is aimed at a row that it turns from pass to fail.
     - ``tests/faults/bridge_1cu.patch`` leaves one bridge unit out, and row ``sndr_cal_tt``
       (the model at tt_1v20_27) turns from pass to fail in signoff's fault check.
   * - B7
     - moderate
     - One forced decision past the redundancy cleared all of a target's sums.
     - That event is dropped and counted, and the sums are cleared with retrim after four.
     - Bench ``logic``: Td trimmed at 1.20 V and run at 1.08 V widens the window past the
       redundancy, and the controller drops four events with valid low, then clears the sums
       and raises retrim, as the model's twin does.

Review of the drawn core
------------------------

The landed converter was read with its netlists, its rendered schematics and its pending list,
and the changed plan was then checked against them by hand calculation. Row ``leakage`` (R9,
C2) and the model's leakage (``model_leakage``) still stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8
     - serious
     - The plain transmission gate's Ron varied by 57 kOhm at ss_1v08_m20, so a near-Nyquist tone
       carried a third harmonic and ``sndr_cal`` missed at ss.
     - tamis_sw is a bootstrapped T-switch: two transmission gates in series, their NMOS gates
       at the input plus VDD from a boot capacitor charged while the switch is open, their PMOS
       gates at ground while tracking.
     - Row ``ron_variation`` on bench ``sw_ron`` at every corner and in ``make crossings``, row
       ``sndr_cal`` on bench ``model``, and the planted fault ``sw_boot_vdd.patch`` (NMOS gates
       on VDD), caught by ``ron_variation``. Row ``wake_first`` holds the first conversion after
       power-down to a valid code.
   * - R9
     - serious
     - One open gate fed its plate from the input, so the leakage followed the signal.
     - The midpoint of the two gates is held at VCM while open, chosen against ground by
       simulation (see the design notes, 'The midpoint is held at VCM').
     - Row ``leakage`` on bench ``sw_leak`` at ff_1v32_85, 1.08 V and 1.32 V. It misses by
       0.06 LSB and stays in ``signoff/pending`` after three recorded sizings; a fourth, a
       thick-oxide plate-side NMOS, met it but broke row ``agree`` at ff_1v32_85 and was taken
       back (see the design notes, 'A thick-oxide plate-side NMOS met the leakage row and broke
       agree').
   * - R11
     - serious
     - The drawn comparator loaded inp with 3.3 fF more wiring than inn, balanced by a 3.38 fF
       cap_cmim on TN in three decks.
     - The comparator's input row was redrawn with equal wiring (0.05 fF apart, extracted), and
       the balance capacitor left every deck.
     - The model refuses an array whose two d0 steps differ by more than 0.1 %
       (``tests/test_model_parse.py``), with rows ``agree``, ``cmp_noise``, ``cmp_tdec``,
       ``offset_shift`` and ``signoff run signoff/core.toml`` (see the design notes, 'The
       comparator's inputs were redrawn with equal wiring').
   * - C1
     - serious
     - A boot capacitor floats at DC, so Ron read from a DC sweep, and held levels from an
       operating point with SMP high, would be wrong.
     - Ron is read in a transient of the closed switch after a hold, and every deck that samples
       through tamis_sw begins with a hold (the whole converter holds SMP low through reset).
     - Bench ``sw_ron`` prints the gate's boost beside Ron at nine levels, and ``model_sw`` reads
       its table the same way. Row ``agree`` at every corner.
   * - C2
     - serious
     - The plate-side NMOS still leaks by its plate's own voltage, and a 0.88 V input keeps one
       plate at 0.06 V until the plates meet, which one 0.75 V input hides.
     - Bench ``sw_leak`` takes the worst of 0.3, 0.6, 0.75 and 0.88 V, and the midpoint's level
       and the plate-side device were chosen by simulation.
     - Row ``leakage``, as R9.
   * - C3
     - serious
     - A gate boosted at once sees the new input plus VDD against a plate that still holds the
       last sample, up to 2.2 V near Nyquist.
     - The gates rise to VDD first, and the boot capacitor joins them on a delayed enable that
       delays the rising edge only.
     - Row ``gate_stress`` (at most 1.65 V) on bench ``sw_stress`` at ff_1v32_85, and the same
       bench at the crossings, among them ss at 1.32 V (``make crossings``).
   * - C4
     - serious
     - The balance capacitor taken out of the assembly alone would leave the model's TN 4 %
       heavy, and agree would fail by about 10 codes.
     - The balance left the assembly, ``model_cdac`` and ``sw_leak`` in one change.
     - As R11.
   * - R10
     - serious
     - The dither unit's load on x left 12.1 to 12.4 internal LSB of redundancy at d0 to d4,
       where the first review's case needs about 13, so the logic bench had 8 failures, and the
       dither lowered only the P side.
     - A bridge of two 1.2 um cap_cmim squares (2.19 Cu) and PMOS-only resets of 0.15/0.13 um
       on x and on the dither unit's middle. Each side has its own dither unit, swung from VCM,
       lowered on opposite values of the LFSR bit.
     - Row ``logic_bench`` (0 failures, with the case at every armed decision for both signs
       and both dither values). ``tools/weights.py`` prints the redundancy of d0 to d4 and each
       side's dither step (see the design notes, 'The redundancy of d0 to d4 came back with a
       larger bridge').
   * - C5
     - serious
     - The redundancy is about (63.2 - w4) / 2, so trimming x reaches only about 12.7 LSB, and a
       one-sided dither of 0.94 LSB makes the forced error 12.94 LSB, which needs about 13.9.
     - Zero-mean dither of plus or minus 0.5 LSB, and the redundancy budgeted as the forced
       error, the dither and about 1 LSB, about 13.5 LSB, from the bridge and the load on x.
     - As R10. Each side's step is 0.484 to 0.486 LSB at the three corners (``cdac_weights``
       through ``tools/weights.py``), and bench ``model`` takes both sides' steps from its own
       array simulation.
