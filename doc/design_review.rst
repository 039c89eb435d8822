Design review
=============

Each finding against the plan is listed with the case that fails, its severity, the fix taken into the design and the test or run that covers it. The first set was worked out by reading and short behavioural calculations before any circuit existed, the second by reading the plan and the specification, and the third by reading the netlists and benches of the whole converter on transistors, with short runs at ss_cold, tt and ff_hot. Findings marked *not built yet* wait in ``signoff/pending`` for their part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A host raises EN after 40 of 64 order writes. Sixteen positions repeat, bit 5 gets 20 units instead of 32 and a DC input converts 186 LSB off with nothing reported.
     - serious
     - The logic scans the register for a permutation after each write. A frame uses the written order only when the scan found one, otherwise it converts with the fixed order and holds ORD_OK low. The order builder refuses ties, a wrong count and values that are not finite and positive.
     - The logic_bench cases for a partial write and a duplicate position (``make logic-bench``). Builder tests on a known set in both orders and on garbled input (``tests/test_order_builder.py``).
   * - At tt the 384 order bits clocked at 3.2 MHz draw about 36 uW, and the logic about 55 uW, so the macro nears 100 uW while the transistor power row still passes.
     - serious
     - The order register is clock-gated, so only writes clock it. A goal will hold the power row plus the routed logic's power at tt to 100 uW.
     - The power row, the project row logic_power on the routed logic and the goal that adds the two.
   * - The noise budget was worked at nominal capacitance. At ff_hot the unit is 1.98 fF, the input scaling 0.73, and a comparator at its 400 uV limit leaves 58.5 dB.
     - minor
     - The budget is worked at ff_hot, and the comparator's design target is 250 uV at every corner.
     - comparator_noise at all five corners, and the sndr row on the model at all five corners with 4 samples each.
   * - Top-plate sampling was quoted as 90 LSB off at the outer inputs. With 64 Cu / Ctot = 0.78 the range shrinks to 1.17 V, so those inputs clip.
     - minor
     - Text corrected. Bottom-plate sampling stands.
     - No test needed.
   * - A capm.2b slip in the drawn array (bottom plates 1.1 um apart) changes no simulated figure, so the layout fault would have nothing to catch it.
     - serious
     - A configuration of kind analog judges cdac_array alone by DRC, LVS and extraction, with dac_settling through the extracted array, and the layout fault is a rule slip there.
     - ``signoff/cdac_array.toml`` and its fault ``tests/faults/cdac_plate_spacing.patch`` (plates 1.1 um apart), which Magic's DRC reports under capm.11.
   * - At 1 % unit sigma over 200 seeds the cyclic rotation turns group errors into spurs at fs/4 and fs/2, and the SFDR spread ratio comes out at 0.5 to 0.8.
     - minor
     - ROT_MODE selects held, cyclic, pseudo-random step and back-and-forth rotation. The pseudo-random step is the default once the model confirms it.
     - The rotation sequence of every ROT_MODE in logic_bench. model_sorting prints every mode, and the stretch rows sorting_sfdr_gain and sorting_sfdr_spread judge ROT_MODE 2.
   * - With builds, unit measurement, DRC, LVS and faults that rerun long rows, one CI run came to about 500 CPU-minutes.
     - serious
     - CI is budgeted at 161 CPU-minutes, whole-converter decks at 10 CPU-minutes each (split by input otherwise), model_sndr at 1 CPU-minute a run, and every fault is aimed at a short row.
     - Each bench's CPU time and the CI wall time are recorded at every landing.
   * - With mismatch off every unit is equal, so any permutation and rotation give the same codes and the conversion deck would pass with the written order ignored.
     - minor
     - The conversion deck's host reads all 64 entries back on ORD_RDATA and checks the UP pattern of the first trial against the written order. A mismatch prints an error line, which voids the run.
     - The conversion bench.
   * - For +0.5 V at the first trial TOPP sits 0.39 V below TOPN. Wired TOPP to INP with the bit kept on CMP high, every code becomes 0.
     - minor
     - TOPN drives the comparator's INP, and CMP high keeps the bit.
     - DC inputs of both signs in the conversion bench, the known-answer cases of logic_bench, and a netlist test of the comparator's wiring.
   * - 0 V is the first decision level, so an exact-code test there fails on any noise.
     - minor
     - Code 512 is centred at +1.46 mV, and the DC inputs are code centres away from 0 V.
     - The conversion bench's input list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold, 1.62 V, with VINP passing 1.0 V, a unit input switch gated from SAMPLE has 0.62 V of gate drive and lags the input, which distorts a moving input while DC inputs still settle.
     - serious
     - Each unit driver's input switch is gated by its side's bootstrapped gate (BOOT), so it sees the full supply as gate drive at every input level. The case held: the sampling_error bench at ss_cold gave 57 LSB with the input switch changed to a minimum nfet_01v8 gated by SAMPLE (a scratch copy of the run), and gives 0.056 LSB with BOOT.
     - The project row sampling_error (at most 0.25 LSB), a -1 dBFS 10 kHz input at every corner.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the inputs at 0.75 V the preamp tail had 49 mV across it at ss_cold, so it was a resistor. Over a top-plate common mode of 0.65 to 0.85 V its current ran from 2.8 to 13.9 uA and the common-mode gain was -3.3, and no bench moved the common mode.
     - serious
     - The input pair is a native nfet_05v0_nvt (W = 5 um, L = 2.5 um), which needs 0.30 to 0.37 V of gate drive, and the tail (W = 8 um, L = 4 um) is mirrored from a resistor and a diode. Two native diodes across the outputs limit overload, which the saturated tail had exposed in the half-scale step.
     - Project rows comparator_tail_headroom (at least 50 mV above saturation at 0.65, 0.75 and 0.85 V, every corner), comparator_noise_common_mode and comparator_decision_common_mode (0.65 and 0.85 V, every corner), and the planted fault ``tests/faults/preamp_tail_length.patch``.
   * - The noise bench added a typed 1.3 mV for the StrongARM, from gm/Id = 10 /V, the same at every corner.
     - moderate
     - The bench takes the latch's integration window, gm/Id and drain capacitance from one clock edge, and gamma from ``.noise``, at each corner.
     - comparator_noise at every corner. A seeded transient-noise run outside CI found the estimate conservative by about 1.5 at tt and ff_hot (see the note on comparator noise).
   * - The 1 mV decision trial followed a 0.4 V trial, with the comparator inputs held by 1 kOhm, which drained kickback that the floating top plates keep.
     - moderate
     - The bench drives the comparator through the array capacitance with floating top plates, and each 1 mV trial follows a full-scale first trial of the other sign (about 0.10 V and 1.40 V on the plates).
     - comparator_decision at ss_cold and comparator_decision_common_mode at every corner.
   * - The sampling path was run only with a 10 kHz input, where the slope is a tenth of that near fs/2.
     - moderate
     - A second deck takes a coherent input of 7 cycles in 15 frames (93.3 kHz). Both sampling decks now weigh the DAC groups in the run, because on the drawn array the unit spread read as sampling error.
     - Project rows sampling_error and sampling_nyquist at every corner.
   * - Every bench fed VREFP from 100 pF at the pin, and the macro had no reference decoupling. With 2 nH and 0.5 Ohm bond wires the reference dipped by 112 mV after a half-scale step at tt and the settling grew from 13.9 to 15.4 ns. The codes did not move.
     - moderate
     - ref_decap places 25 pF of thin-oxide NMOS behind about 12 Ohm across the reference pins in the converter top. The README states what the reference pins need.
     - Runs outside CI in the note on the reference pins (dip 5.3 mV, settling 14.1 ns with the bond wires). conversion, dac_settling, tap_settling and both sampling rows include ref_decap.
   * - comparator_bias called its diode a quarter of the tail, while the preamp called the tail eight times the diode.
     - minor
     - The comments state the drawn widths, a tail of eight times the diode's width.
     - No test needed.
   * - The SR latch has no reset, so CMP is unknown from power-up until the first decision.
     - minor
     - None in the circuit, because the logic reads CMP only at the falling edges of a frame's bit cycles, after a decision. The README says so.
     - conversion, in which every frame from the first after EN rises converts exactly.
   * - dac_settling and sampling_error each carried a 64-driver subcircuit of their own.
     - minor
     - Both include ``benches/dac_side.spice``.
     - dac_settling and sampling_error gave the same figures at tt before and after the move (13.939 ns and 0.058294 LSB).

Fourth review
-------------

The fourth review read the plan for a measurement mode and for the drawn blocks after the array against the landed design, by reading and short behavioural calculations. A review of the netlists, benches, model and flow reports of the landing after it, with two runs of its own at tt, added the five cases before the last. The last case came from a report on the measurement mode's slot values, whose runs are not among the project's. The measurement mode goes beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a quiet input at -3 LSB and the slot under test moved into position 31 of a thermometer map, half the slots move the threshold by exactly 0 and the other half by the slot difference, so an absolute code measures the slot to 0.75 to 0.85 of its sigma.
     - serious
     - Measurement frames alternate positions 0 and 62, which sit on opposite sides for codes 16 to 1007, with the slot under test at 0 and a fixed reference at 62, so the difference of the two frames' means cancels the offset and every other slot.
     - Project rows slot_error (model, tt, ss_cold and ff_hot, 2 samples each), measurement_frames, self_sort_gain and measurement_agreement (transistors against the model); the exchange and the thermometer map in logic_bench.
   * - Two taps on at once short a 24.8 kOhm segment of the string, and the P mux lacks tap 16 and the N mux tap 0, so a dither step between taps is 0.03 to 0.44 LSB instead of a quarter.
     - serious
     - A dither cell on each top plate (design/dither.sch), a 0.76 fF vpp capacitor over taps 8 to 11 and one MIM unit over taps 8 and 9 on transmission gates, stepped at the hold edge on the P plate only, parked on tap 8 with MEAS low.
     - Project row dither_gap (largest gap between the eight states at most 0.15 LSB, every corner), the dither sequence in logic_bench and its planted fault ``tests/faults/dither_step_slice.patch``.
   * - Sums of integer codes over equal frame counts tie on most dice, and the order builder refuses ties.
     - serious
     - A slot-value input of 64 finite values of either sign, with exact ties broken by slot number. The unit-value input keeps refusing ties.
     - ``tests/test_order_builder.py`` and ``tests/test_measure_slots.py``, on a known record, a tie and garbled records.
   * - Extraction renumbers a drawn cell's devices, so comparator_noise (@m.xdut.xarm.xm6[gm] and others) and comparator_headroom (@m.xdut.xpre.xm3[vdsat]) lose their vectors, and comparator_noise, comparator_noise_common_mode and comparator_tail_headroom can't run.
     - serious
     - Both decks read the operating points from copies of the devices whose terminals follow labelled nets (TAIL, NBIAS, XN, XP, PS and the nets between the leaves), before the layout keys were set. On the schematic the noise deck gave the same 170 uV at tt as before (window 136 ps, StrongARM share 0.92 mV), and the headroom deck the same 172 mV at ss_cold and 0.65 V.
     - comparator_noise, comparator_noise_common_mode and comparator_tail_headroom on the extracted comparator, and the planted fault ``tests/faults/preamp_tail_length.patch``, now made in the schematic and the layout script alike.
   * - With only MSW and MBIN in the isolated p-well of the bootstrapped switch, MPGDN and MST (body on cap_bottom in the schematic) have no well to sit in. LVS reports two body mismatches, and moving their bodies to VSS would put up to 1.5 V of source-body bias on MPGDN.
     - serious
     - MSW, MBIN, MPGDN and MST share one isolated p-well on cap_bottom over a deep n-well tied to VDD.
     - The LVS match of ``signoff/sampling_switch.toml``.
   * - CWBOOT and CWBUS (30 fF each) estimate the BOOT and BUS wires along the 64 unit drivers. Dropped with the switch's other estimates when it is drawn, they would make the sampling rows optimistic.
     - minor
     - They moved out of the switch cell to the level that holds the drivers, ``benches/dac_side.spice`` and the converter top, before the switch was drawn.
     - sampling_error and sampling_nyquist, through both the models configuration and ``signoff/sampling_switch.toml``.
   * - Every sorted figure used an order built from unit values read off the top plates with an ideal meter and an ideal switch. A chip has no such probe, because TOPP and TOPN are not pins and the logic had no mode that exposes one slot, so a part in the field would run the fixed order.
     - serious
     - The measurement mode above: MEAS, the thermometer map with positions 0 and 62 exchanged, the dither cells, ``tools/measure_slots.py`` and the order builder's slot-value input. model_sndr and model_sorting build their sorted orders from a measurement on the model, and the charge-sharing bench is described as the simulation's check of the netlist's capacitance.
     - Project rows slot_error, measurement_frames, self_sort_gain, measurement_agreement and measurement_codes, and the locked sndr row on the measured order.
   * - dac_settling was judged at ss_hot, its fastest corner (13.0 ns), while the same deck at tt gave 31 ns: the error decayed with about 33 ns after the drivers had settled. The preamp's tail swings 0.4 V when the pair flips, and through the tail device's gate-drain capacitance it kicked NBIAS by 6.5 mV, which recovered through the bias diode's 1/gm and coupled back onto the floating top plates.
     - moderate
     - A drawn 1 pF MIM leaf (bias_decap) holds NBIAS. dac_settling at tt fell from 34.9 to 9.9 ns, and every corner now settles within the ss corners' 15 to 17 ns. block_params fits the half-scale step with a fast and a slow time constant, and the model carries the slow term.
     - Project row dac_settling_corners (at most 60 ns at every corner) beside the locked dac_settling at ss_hot, and the model rows through block_params. The note on the comparator's bias kick gives the runs.
   * - The model's sampling error was an offset injected as white noise: within one sample the residuals shared their sign (ff_hot sample 2: -0.124 to -0.100 LSB), so the worst sndr sample was picked by an offset draw and any harmonic distortion was whitened.
     - moderate
     - block_params fits the lag together with a polynomial of the input (offset and powers 1 to 3) on the seven frames of the sampling path, and the model adds that polynomial to each sample, held flat outside the range of inputs that the frames covered. No sampling noise is added.
     - model_sndr at every corner and model_agreement, whose parameter files print the polynomial and the residual after the fit.
   * - model_agreement ran at tt with mismatch off, where the model and the transistors are both exact, and never where the transistors returned 855 for the 854 input.
     - moderate
     - model_agreement also runs at ff_cold and ff_hot with two mismatch samples. Its first runs differed by 3 to 6 LSB, the same on every input, because ngspice draws mismatch in the order of the instances and the comparator came last in the analog core, so its offset was not that of the model's comparator decks. The comparator is now the first instance of the analog core.
     - Project rows model_agreement_fast (1 LSB in every sample at ff_cold and ff_hot) and measurement_codes, and ``tests/test_sortdac_netlist.py``, which holds the comparator first and nothing with kit devices ahead of the core in the converter decks. The note on the model's comparator offset gives the runs.
   * - The half-scale step was about 7 % below what the unit ratios predict (1.230 V against 1.322 V at ff_hot), so the top plates carry more capacitance than the model's ctop, and its kT/C and the referral of comparator noise were off.
     - minor
     - block_params scales ctop by the ratio of the predicted to the measured half-scale step, and divides every unit, LSB and dither ratio by it (1.117 at tt with the comparator, top switches and dither cells on the plates).
     - Every model row through block_params, whose parameter files print the factor.
   * - Slot values were stated as d_s - d_62 in LSB, but their gain follows the code widths around the quiet input's code.
     - minor
     - The datasheet states them as proportional and names slot_error's common gain and offset.
     - Project row slot_error.
