# sortdac datasheet

sortdac is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on SKY130 for a body-worn biosignal front end. Each side of its capacitor DAC holds 64 unary MSB units and one LSB unit, all cap_mim_m3_1 at the smallest size that the MIM rules allow (W = L = 1 um, 2.65 fF). The units are poorly matched at that size (sigma about 0.41 % from the kit), so the macro uses them in a measured, sorted, grouped and rotated order instead of drawing them larger. A 4-bit res_high_po string drives the LSB unit through a transmission-gate tap mux. A resistively loaded preamp ahead of a StrongARM latch decides each bit, bootstrapped switches sample the input on the bottom plates, and synchronous SystemVerilog logic runs the conversion and maps every trial code onto the sorted units.

## Summary

| Parameter | Value | Source |
|---|---|---|
| Resolution | 10 bits | |
| Sample rate | 200 kS/s with a 3.2 MHz clock, 16 cycles a frame | |
| Full scale | plus or minus 1.5 V differential, VREF = 1.5 V | |
| Supply | 1.62 to 1.98 V, -20 to 85 C | |
| SNDR, -1 dBFS at 99.9 kHz | 59.3 dB at the worst corner and sample (ff_hot), 59.8 to 60.1 dB at tt, in the order that the converter measures for itself | model |
| SFDR, -1 dBFS at 99.9 kHz | 81.3 dB at the worst corner and sample (ff_cold) | model |
| Power, supply and reference | 24.0 uW at tt | transistors, extracted leaves |
| Logic power | 24.1 uW at tt, MEAS low | routed and extracted logic |
| Capacitor array | 33.5 um by 34.9 um a side | drawn |
| Comparator leaves | 4,946 um² in all (preamp 1,654, bias 2,141, bias decoupling 534, StrongARM 98, SR latch 519) | drawn |
| Slot measurement | 258,048 frames, 1.3 s at 200 kS/s, slot sums to 0.10 to 0.14 of their sigma after a common gain and offset | model |
| Sampling switches | 1,873 um² (bootstrapped switch) and 102 um² (top-plate switch) a side | drawn |
| Logic | 5,955 cells after synthesis, 40 % core utilisation | routed |

Every figure in this datasheet names the run that made it. Unless stated otherwise it is from the CI run on commit 3c320e9 (`.ci/run` on a clean clone), in which `signoff run` ended SIGNOFF PASS for all four configurations, with every row of the specification and every project row met, the power goal held and every planted fault caught. In that run eight leaves were simulated as drawn and extracted (capacitance only): the capacitor array, the five comparator leaves and the two sampling switches. The unit drivers, the string, the tap muxes, the dither cells and ref_decap were simulated as netlisted from xschem, with estimated wire loads. "Model" marks a figure of the real-number model, whose parameters come from block simulations of the same kind at the same corner and sample.

## Operation

### Conversion

You drive the input differentially around 0.75 V. The input is sampled on the bottom plates. While the converter tracks, the top plates TOPP and TOPN sit on VCM (tap 8 of the string) and the 64 MSB bottom plates of each side sit on the input bus behind the bootstrapped switch. The top switches open first, and that edge is the sampling instant. Because the sampled charge sits on the bottom plates, the top-plate parasitic scales the input and the DAC alike, and full scale is exactly plus or minus VREF.

For a trial code c = 16 k + l, the P side puts k MSB units on VREFP and its LSB unit on tap l, and the N side puts 63 - k units on VREFP and its LSB unit on tap 16 - l. With Cu the unit and Ctot the whole top-plate capacitance, the comparator then sees

    V(TOPP) - V(TOPN) = (Cu / Ctot) * [ (k - (63 - k)) * VREF + (V(tap l) - V(tap 16 - l)) - 64 * Vin ]

so the trial's threshold is (c - 512) LSB, with LSB = 2 VREF / 1024 = 2.93 mV. DOUT is offset binary, and code c covers differential inputs from (c - 512) to (c - 511) LSB. Code 512 is the first code above 0 V.

### Frame timing

A frame takes 16 cycles of the 3.2 MHz CLK, which gives 200 kS/s.

| Cycles | Phase | Action |
|---|---|---|
| 15, 0 to 3 | track | SAMPLE and TOP high, bottom plates on the input buses, top plates on VCM, both taps at 8 |
| 4, rising edge | sample | TOP falls, the sampling instant |
| 4, falling edge | hold | SAMPLE falls, the bootstrapped switches open, the first trial (c = 512) is applied |
| 5 to 14 | bits 9 to 0 | CMPCLK high evaluates, CMP is taken at the falling edge and the next trial is applied |
| 15, rising edge | output | DOUT updates and DVALID is high for one cycle |

Each bit has half a cycle (156 ns) to settle and half a cycle to decide. The frame starts on the first rising edge after EN rises, with a full track phase. When EN falls inside a frame, the frame stops, the switches open and the preamp bias turns off. Reset (RST_N low) does the same and also returns the order register to the fixed order.

### Order register

The 64 MSB positions form slots. Slot u holds unit u of the P array and unit u of the N array, and the N unit always goes to the opposite reference of the P unit, so the differential error of a slot is the error of the sum of its two units. You rank the 64 slot sums and place them in the sequence C1, C64, C3, C62, ... C31, C34, C32, C33, C30, C35, ... C2, C63, where C1 is the smallest sum. Slot u's place in that sequence is its position, and you write it into the order register at power-up.

Position p belongs to group p div 16 at offset p mod 16. With rotation state r, the group's role is (group + r) mod 4. Roles 0 and 1 carry bit 5 of k, role 2 carries bit 4, and role 3 carries bits 3 to 0 (offsets 0 to 7, 8 to 11, 12 and 13, and 14), with offset 15 as the spare. The spare samples the input and then stays on VREFN on both sides.

The macro ranks the slots itself in its measurement mode, described below, and `tools/measure_slots.py` turns the record of its codes into positions. In simulation, `tools/measure_units.py` also measures all 128 units by charge sharing on the netlist of a sample. That is the simulation's check of the capacitance that the netlist holds (the unit_measurement row), and the model benches use it as the exact values against which a measured order is compared; a host has no such probe, because the top plates are not pins. `tools/order_builder.py` builds the positions from either kind of value. From unit values it refuses ties, a count other than 64 and any value that is not finite and positive. From slot values it takes 64 finite values of either sign and breaks exact ties by the lower slot number, because sums of integer codes over equal frame counts tie on most dice.

Write the order as follows:

1. Hold EN low and release RST_N. The register now holds the fixed unsorted order (position u for slot u) and ORD_OK is high.
2. For each slot u, set ORD_ADDR = u and ORD_WDATA to its position, with ORD_WE high across one rising CLK edge. Writes are ignored while EN is high.
3. Wait 64 cycles after the last write. The logic scans the 64 entries, and ORD_OK rises on the 64th rising edge if they form a permutation.
4. Read the entries back on ORD_RDATA by setting ORD_ADDR (ORD_RDATA follows ORD_ADDR without a clock).
5. Set ROT_MODE and raise EN.

If the entries do not form a permutation (a partial write or a duplicate position), every frame uses the fixed order and ORD_OK stays low, so a bad order never corrupts codes silently.

### Measurement mode

With MEAS and EN high and both inputs held at the common mode through their source resistance, the macro runs measurement frames instead of conversions. MEAS is taken at the frame edge, so a frame is wholly a conversion or wholly a measurement, and with MEAS low the codes, timing and power are those of normal conversion. A measurement frame differs in three ways:

- Thermometer map: trial code c = 16 k + l raises positions 0 to k - 1 on P (and lowers them on N), position 63 is the spare, and the rotation plays no part. The LSB unit and its taps work as in a conversion.
- Exchange: counting from the first measurement frame after MEAS rises, frames alternate A and B. In a B frame positions 0 and 62 trade places, so the slot at position 0 acts at 62 and the slot at 62 acts at 0. For codes 16 to 1007 the two positions sit on opposite sides, so the difference of the means of the B and A codes is proportional to d_s - d_62, where d is a slot's excess over the mean, whatever the comparator's offset, its drift and every other slot. The gain is near 1 but follows the widths of the codes around the quiet input's code, which the LSB unit's excess (Linearity) changes at every step of k, code 512 among them, so the values rank the slots but do not give d in LSB.
- Dither: each top plate carries a dither cell, a 0.76 fF vpp capacitor switched over taps 8 to 11 and one MIM unit switched over taps 8 and 9. The P plate's cell steps at the hold edge of each A and B pair, through eight states of about 0.13 LSB each (0.13 LSB largest gap at tt, dither_steps), one cycle every 16 frames. The N plate's cell stays on tap 8, and both cells stay on tap 8 with MEAS low. The states need not be known, because every slot is measured over the same ones. The dither lets a code averaged over frames resolve fractions of an LSB, which the comparator and kT/C noise alone (0.09 to 0.15 LSB rms at the input) do not.

Measure the slots as follows. Slot 62 is the reference and stays at position 62 throughout.

1. Hold EN and MEAS low and release RST_N, so the register holds the fixed order.
2. For each slot s from 0 to 63 except 62: with EN low, put back the entries that the previous slot changed, then write position 0 for slot s and position s for slot 0 (no write for s = 0). Wait for ORD_OK, which rises 64 cycles after the last write.
3. Hold both inputs at the common mode, raise EN and MEAS together and take N codes from DVALID, N a multiple of 16 (4096). The first code is an A frame. Then lower EN and MEAS.
4. Form each slot's value, (sum of its B codes - sum of its A codes) / (N / 2), and set the reference slot's value to 0. `tools/measure_slots.py RECORD --out ORDER` does this from a record of 'SLOT CODE' lines in frame order, and writes the positions. It refuses, with a message and no order written, a record with a slot missing or out of order, a frame missing or left over, a frame count that is not a multiple of 16, a code at 0 or 1023 or outside 16 to 1007 (input not quiet, or an offset out of range), and any line that is not two integers.
5. Write the positions as below with MEAS low, set ROT_MODE 2 and convert.

With 4096 frames a slot the measurement takes 258,048 frames and about 4,400 cycles of order writes and ORD_OK waits, 1.29 s at 200 kS/s, a quarter of the 2^20 frames that the budget allows. The slot_error and self_sort_gain rows below judge it on the model.

### Rotation

ROT_MODE selects how the rotation state moves from one frame to the next.

| ROT_MODE | Rotation state from frame to frame |
|---|---|
| 0 | held at 0 |
| 1 | 0, 1, 2, 3, 0, ... |
| 2 | steps of 1, 2 or 3 drawn from an LFSR |
| 3 | 0, 1, 2, 3, 2, 1, ... |

Use ROT_MODE 2. The model_sorting bench measured every mode at the typical corner over 200 seeded unit sets at 1 % unit sigma, each converted once in the fixed unsorted order (reset order, ROT_MODE 0) and once in sorted order in each ROT_MODE. The pseudo-random step gave the highest mean SFDR and by far the smallest spread, because a fixed cycle turns the residual group errors into tones at fs/4 and fs/2. The figures below are from the model, in the CI run on commit 3c320e9 (bench model_sorting, 6.6 minutes with every core busy, with its block simulations and 50 measured orders). The last row sorts by the order that the model measures for itself (640 frames a slot) on the first 50 of the unit sets, in ROT_MODE 2; its gain is 1.014 times the gain of the exact order on the same 50 sets (self_sort_gain).

| Sorted order in | Mean SFDR above the fixed order | SFDR sigma over that of the fixed order |
|---|---|---|
| ROT_MODE 0 | 10.8 dB | 0.48 |
| ROT_MODE 1 | 9.8 dB | 0.66 |
| ROT_MODE 2 | 13.7 dB | 0.20 |
| ROT_MODE 3 | 11.3 dB | 0.57 |
| ROT_MODE 2, measured order, 50 sets | 12.6 dB | |

Every bench that converts with a written order uses ROT_MODE 2.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 1.5 V a side around a 0.75 V common mode, full scale plus or minus 1.5 V |
| VREFP, VREFN | in | 1.5 V reference and its return |
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 3.2 MHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| EN | in | high converts; low stops the frame, holds the switches open and turns the preamp bias off |
| MEAS | in | high with EN runs measurement frames, taken at the frame edge |
| ROT_MODE[1:0] | in | rotation mode |
| ORD_WE, ORD_ADDR[5:0], ORD_WDATA[5:0] | in | order register write, taken on a rising CLK edge, ignored while EN is high |
| ORD_RDATA[5:0] | out | order register entry at ORD_ADDR |
| ORD_OK | out | high when the register holds a permutation and frames use it |
| DOUT[9:0] | out | offset-binary code, updated at the rising edge of cycle 15 |
| DVALID | out | high for one cycle with each new code |

The comparator's SR latch has no reset, so CMP is unknown from power-up until its first decision. The logic takes CMP only at the falling edges of the bit cycles, after a decision.

## Reference and input

Drive VREFP from a 1.5 V source with at least 100 pF to ground at the package pin, and ground VREFN at the same point. On chip, ref_decap places 25 pF across the two pins behind about 12 Ohm, so the macro tolerates a bond wire of up to 2 nH and 0.5 Ohm on each reference pin. The string draws 3.75 uA from the reference, and a 32-unit step draws about 130 fC.

Drive each input through at most 1 kOhm, which is the source impedance of every bench. The bootstrapped switches track rail to rail over the 0 to 1.5 V input range. The top-plate common mode stays within 0.65 to 0.85 V, over which the comparator's rows hold.

There is no trim, so the offset of the comparator is not trimmed out. It shows as an offset of the code, not as a loss of linearity.

## Changes from the published design

The technique comes from High Linearity SAR ADC for Smart Sensor Applications (Section III and Fig. 6), which describes a 14-bit capacitor-resistor SAR with a 6-bit capacitive DAC and an 8-bit resistive sub-DAC. sortdac keeps the 6-bit unary capacitive part, the ranking of the units, the optimised sequence and the four rotating groups. It changes three things, all because a body-worn front end pays for every picofarad in drive current:

| Published | sortdac | Reason |
|---|---|---|
| 14 bits | 10 bits | a biosignal channel needs about 58 dB, and each further bit costs four times the sampling capacitance for kT/C |
| 8-bit resistive sub-DAC | 4-bit sub-DAC | 4 bits fill the 10-bit code with 16 taps and a 400 kOhm string that draws 3.75 uA |
| units sized for matching | minimum-size units (W = L = 1 um) | a body-worn front end pays for every picofarad in drive current, and sorting and rotation absorb the worse matching |

The groups rotate from frame to frame as in Fig. 6. The macro also offers the pseudo-random step (ROT_MODE 2), which the published design does not describe.

## Performance

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C), with high resistor and capacitor values at ss and low values at ff. Mismatch is off unless samples are given. The figures are from the CI run on commit 3c320e9.

| Row | Limit | Figure | Corners or samples | Source |
|---|---|---|---|---|
| comparator_noise | at most 400 uV | 207 uV worst (123 to 207 uV) | all five, .noise estimate | extracted comparator |
| comparator_offset | sigma at most 6 mV | 3.06 mV | tt, 30 samples | extracted comparator |
| comparator_decision | at most 15 ns | 1.06 ns | ss_cold, 1 mV overdrive | extracted comparator |
| dac_settling | at most 60 ns | 17.1 ns | ss_hot | extracted leaves, drivers on the schematic |
| conversion_typical | at most 2 LSB | 0 LSB | tt | transistors, extracted leaves |
| conversion | at most 2 LSB | 1 LSB at ff_cold and ff_hot, 0 LSB elsewhere | all five | transistors, extracted leaves |
| sndr | at least 58 dB | 59.29 dB worst (59.29 to 60.35 dB) | all five, 4 samples each, order from the model's own measurement | model |
| power | at most 100 uW | 24.0 uW | tt | transistors, extracted leaves |
| model_agreement | at most 1 LSB | 0 LSB | tt | model against transistors |
| sorting_sfdr_gain (stretch) | at least 6 dB | 13.7 dB | tt, 200 unit sets at 1 % | model |
| sorting_sfdr_spread (stretch) | at most 0.5 | 0.198 | tt, 200 unit sets at 1 % | model |
| logic_bench | 0 failures | 0 (24 cases) | | logic around the ideal model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | logic, Icarus |
| logic_route | 0 violations | 0 | | routed logic |
| logic_setup_slack | at least 0 ns | 83.4 ns | slow and fast, 5 % derate | routed and extracted logic |
| logic_hold_slack | at least 0 ns | 0.160 ns | slow and fast, 5 % derate | routed and extracted logic |
| power goal: power plus logic_power | at most 100 uW | 48.1 uW | tt | transistors and routed logic |

The project adds rows of its own, all met in the same run.

| Row | Limit | Figure | Corners or samples | Source |
|---|---|---|---|---|
| sndr_typical | at least 58 dB | 59.95 dB worst | tt, 2 samples | model |
| logic_power | at most 75 uW | 24.1 uW | tt, MEAS low | routed and extracted logic |
| dac_settling_corners | at most 60 ns | 17.1 ns worst (5.7 to 17.1 ns) | all five | extracted leaves, drivers on the schematic |
| sampling_error, 10 kHz | at most 0.25 LSB | 0.062 LSB worst (0.042 to 0.062 LSB) | all five | transistors, extracted leaves |
| sampling_nyquist, 93.3 kHz | at most 0.25 LSB | 0.071 LSB worst (0.047 to 0.071 LSB) | all five | transistors, extracted leaves |
| sampling_nyquist in `signoff/sampling_switch.toml` | at most 0.25 LSB | 0.068 LSB worst (0.050 to 0.068 LSB) | tt, ss_hot and ff_cold | extracted switches, other blocks on their schematics |
| tap_settling | at most 60 ns | 8.3 ns worst | all five | string and tap muxes on the schematic |
| unit_measurement | at most 0.02 % | 1.8e-6 % | tt, 2 samples | extracted array |
| comparator_tail_headroom | at least 50 mV | 178 mV least | all five, common mode 0.65, 0.75 and 0.85 V | extracted comparator |
| comparator_noise_common_mode | at most 400 uV | 207 uV worst | all five, common mode 0.65 and 0.85 V | extracted comparator |
| comparator_decision_common_mode | at most 15 ns | 1.07 ns worst | all five, common mode 0.65 and 0.85 V | extracted comparator |
| comparator_offset_extremes | sigma at most 6 mV | 4.38 mV worst | ss_cold and ff_hot, 10 samples each | extracted comparator |
| dither_gap | at most 0.15 LSB | 0.130 LSB worst (0.126 to 0.130 LSB) | all five | dither cell, string and tap mux on the schematic, extracted array and comparator |
| slot_error | at most 0.25 slot sigma | 0.144 worst (0.100 to 0.144), after a least-squares gain and offset common to the 64 slots | tt, ss_cold and ff_hot, 2 samples each | model |
| measurement_frames | at most 1,048,576 | 258,048 | tt, ss_cold and ff_hot, 2 samples each | model |
| self_sort_gain | at least 0.9 | 1.014 (12.6 dB of SFDR gain over the fixed order) | tt, 50 unit sets at 1 % | model |
| measurement_agreement | at most 0.25 LSB | 0.125 LSB worst (0.125 and 0 LSB) | tt, 2 samples | model against transistors |
| measurement_codes | at most 1 LSB | 1 LSB in both samples | tt, 2 samples | model against transistors |
| model_agreement_fast | at most 1 LSB | 1 LSB in every sample | ff_cold and ff_hot, 2 samples each | model against transistors |

The drawn leaves pass Magic and KLayout DRC with no error and match their schematics in LVS (`signoff/cdac_array.toml`, `signoff/comparator.toml` and `signoff/sampling_switch.toml`, each of which ended SIGNOFF PASS). comparator_decision through the extracted comparator alone gives the same 1.06 ns at ss_cold in `signoff/comparator.toml`, and dac_settling with only the array extracted gives 15.9 ns at ss_hot in `signoff/cdac_array.toml`.

The conversion rows write a sorted order built from the project's own unit set, read all 64 entries back, check the unit switches of the first trial, and convert the centres of codes 31, 170, 341, 500, 523, 683, 854 and 992 in ROT_MODE 2, with MEAS low and both dither cells parked. Every corner returned exactly those codes, except 855 for the 854 input at ff_cold and ff_hot, which comes from the LSB unit's excess described under Linearity. The power figure covers the transistors only, because the logic runs through d_cosim and draws nothing in ngspice. The logic's power comes from the routed block instead, and the goal adds the two.

The agreement rows under a mismatch sample hold because the comparator is the first instance of the analog core. ngspice draws each device's mismatch in the order of the instances, so the comparator in the converter deck now draws the same devices as in the comparator decks from which the model takes its offset and noise. Before that change, in the CI run on commit 01bc28e, the codes differed by 3 to 6 LSB, the same in every frame or input, while the slot values agreed (see the note on the model's comparator offset). The arrays, the switches and the drivers still draw differently in the converter deck and in the block decks, which is what is left of the 1 LSB.

The supply edges of the bootstrapped switches and unit drivers take some devices 0.1 to 0.2 V above VDD for 50 to 300 ps, and the boot capacitor's bottom plate dips to -0.3 V at the start of tracking. The static states are within rating. This stays open in the project's list.

## Real-number model

The real-number model (model/, one file a block) is written in SystemVerilog and instantiates the real sar_logic from rtl/, so the order register, the unit map, every ROT_MODE and the measurement mode are the ones that the transistors use. It reads like the conversion equation above.

| Block | File | What it does |
|---|---|---|
| Sampling path | model/sampler_model.sv | takes VINP and VINN when TOP falls, adds the sampling error as a polynomial of the input, and draws kT/C of each top plate's capacitance |
| Capacitor DAC side | model/cdac_model.sv | top-plate voltage from the sampled charge and the switch states, with each unit's ratio C_unit / C_top, the measured taps and the P plate's dither cell, settling towards each new trial with a fast and a slow time constant |
| Comparator | model/comparator_model.sv | decides on the rising CMPCLK from the settled top plates, with the sample's offset and a Gaussian noise of the .noise estimate |
| Top | model/sortdac_model.sv | sar_logic and the blocks above |

Every random draw comes from a seeded xorshift generator (model/model_support.sv), so a run repeats exactly. The model compiles with Verilator (`make model`) for the benches and with Icarus for the logic bench. Without a parameter file it is ideal and returns the exact code of every code centre, which `tests/test_model_run.py` checks in all four ROT_MODEs.

The model benches take the parameters from block simulations at the corner and mismatch sample of the run (`tools/block_params.py`). The sampling path is simulated with an input of 4091 cycles in 8192 frames (99.88 kHz, just below fs/2), whose seven frames spread over the whole input range. Every model bench but model_sorting and model_linearity takes that set, so the benches of one corner and sample make the block simulations once and share them (`tools/model_run.py`, in build/block_params_cache, keyed by the run's netlists and every source they read).

| Parameter | Block simulation |
|---|---|
| 128 unit ratios and each top plate's capacitance | charge sharing on the array, `tools/measure_units.py`, then scaled to the circuit's top plate (below) |
| LSB unit ratio | charge sharing on the LSB unit alone |
| 17 tap voltages | operating point of rstring and ref_decap with VREFP fed through 50 Ohm |
| comparator noise | the comparator_noise deck (.noise estimate) |
| comparator offset | the comparator_offset deck |
| top-plate capacitance | the half-scale step of the sampling path deck, which carries the comparator, the top switches and the dither cells on the plates, against the step that the unit ratios predict; ctop is multiplied and every unit, LSB and dither ratio divided by their ratio (1.117 at tt) |
| settling | the same half-scale step: a slow term fitted to ln(error) from 30 ns after the edge until it falls under 0.01 LSB, and the drivers' own time constant from what is left |
| dither steps | the states of the P plate's dither cell in the same deck |
| sampling error | seven frames of the whole sampling path: the lag and a polynomial of the input (offset and powers 1 to 3 of input / VREF) fitted together by least squares; the model holds the polynomial flat outside the range that the frames covered |

Note that ngspice draws each device's mismatch in the order of the instances of a deck. The comparator comes first in the comparator decks and in the converter's analog core, so the model's offset and noise are those of the converter's comparator under the same seed. The unit ratios and the sampling error come from decks whose other devices draw in another order than in the converter, so they are separate draws of the kit's statistics.

The model_sndr bench converts a -1 dBFS sine of 4091 cycles in 8192 points (99.88 kHz, just below fs/2, where the sampling path is worst) in ROT_MODE 2, with the block parameters and the kit's unit mismatch of each sample. It sorts by the converter's own measurement on the model (4096 frames a slot, the host's procedure above), the only route to the order that a chip has, and the locked sndr row judges that order. It also converts in the order built from the exact unit values of the sample and in the fixed order, and prints SNDR, SFDR and ENOB from `tools/spectrum.py`. A run takes about 2 CPU-minutes, of which the block simulations take about 1.5.

The figures below are from the model, in the CI run on commit 3c320e9: the SNDR in the order that the model measures for itself, in the order built from the sample's exact unit values, and in the fixed order, and the SFDR in the measured order.

| Corner | SNDR, measured order | SNDR, exact order | SNDR, fixed order | SFDR, measured order |
|---|---|---|---|---|
| tt | 59.83 to 60.09 dB | 59.85 to 60.12 dB | 58.58 to 59.87 dB | 81.79 to 85.14 dB |
| ss_cold | 60.15 to 60.35 dB | 60.15 to 60.38 dB | 59.17 to 60.21 dB | 84.25 to 85.27 dB |
| ss_hot | 59.88 to 60.17 dB | 59.94 to 60.19 dB | 58.87 to 60.04 dB | 83.01 to 85.03 dB |
| ff_cold | 59.62 to 59.96 dB | 59.69 to 59.99 dB | 58.10 to 59.65 dB | 81.25 to 83.98 dB |
| ff_hot | 59.29 to 59.70 dB | 59.33 to 59.75 dB | 58.03 to 59.42 dB | 81.30 to 84.83 dB |

The measured order loses at most 0.07 dB against the exact one at any corner and sample. ff_hot is the worst corner, because its low capacitor values raise kT/C and scale the comparator's noise up at the input, and its comparator noise is the highest (about 207 uV).

![Model output spectrum at ff_hot](plots/spectrum.png)

The spectrum is that of sample 2 at ff_hot (59.42 dB SNDR, 81.3 dB SFDR), redrawn by `make spectrum` on commit 0d3cd02 from its own model_sndr run.

### Agreement with the transistors

The model_agreement bench runs the transistor conversion deck and the model on the same eight DC inputs, with the same order and rotation and the block parameters of the same corner and sample. The measurement_agreement bench runs one slot of the measurement mode over one dither cycle (slot 1 against slot 62, 16 frames) on the transistors, with the extracted leaves, and the model on the same frames with its two noise sources at zero, since the transistor run is a noiseless transient.

In the CI run on commit 3c320e9 the model and the transistors agreed on all eight codes at tt with mismatch off (code_diff_lsb = 0), and within 1 LSB at ff_cold and ff_hot with mismatch on, the samples' comparator offsets ranging from -9.3 to -2.1 mV (model_agreement_fast). In the measurement frames at tt the codes agreed within 1 LSB in both samples (measurement_codes), and the slot value formed from the 16 frames differed by 0.125 LSB in sample 1 (model -0.125, transistors 0 LSB) and not at all in sample 2 (measurement_agreement). The 855 that the transistors return for the 854 input at ff_cold and ff_hot is reproduced by the model with mismatch off.

In the CI run a model_agreement run took 8.7 to 11.2 minutes and a measurement_agreement run 13.0 minutes, with every core busy, almost all of it the transistor deck; the block simulations are shared with model_sndr. The measurement deck (16 frames of 5 us and the order writes before them) took 10.2 CPU-minutes in a run outside CI, just over the 10 CPU-minutes planned for a deck of the whole converter; one slot over one dither cycle is the shortest run that covers every dither state, so it was not split further.

## Sorting against unit sigma

`make sweep` converts a -1 dBFS sine of 101 cycles in 2048 points (9.86 kHz) on the model with the typical corner's block parameters, for 200 seeded unit sets at each unit sigma, in the fixed unsorted order and in sorted order with each ROT_MODE, and at 1 % also in the order that the model measures for itself (640 frames a slot). It writes doc/results/sweep.csv and doc/plots/sweep.png. The figures below are from the model, run by `make sweep` on commit eb465cf (18 minutes of wall time), with ROT_MODE 2 for the sorted order. The last column counts the unit sets whose SNDR falls below the specification's 58 dB.

| Unit sigma | Order | SNDR mean (dB) | SNDR sigma (dB) | SFDR mean (dB) | SFDR sigma (dB) | Sets below 58 dB |
|---|---|---|---|---|---|---|
| 0.1 % | fixed | 60.18 | 0.06 | 80.2 | 1.12 | 0 |
| 0.1 % | sorted | 60.22 | 0.05 | 80.6 | 0.83 | 0 |
| 0.2 % | fixed | 60.07 | 0.13 | 78.4 | 2.37 | 0 |
| 0.2 % | sorted | 60.20 | 0.05 | 80.6 | 0.80 | 0 |
| 0.3 % | fixed | 59.89 | 0.24 | 76.2 | 3.02 | 0 |
| 0.3 % | sorted | 60.17 | 0.06 | 80.7 | 0.82 | 0 |
| 0.4 % | fixed | 59.64 | 0.40 | 74.2 | 3.46 | 1 |
| 0.4 % | sorted | 60.13 | 0.08 | 80.8 | 0.80 | 0 |
| 0.7 % | fixed | 58.68 | 0.91 | 69.9 | 4.02 | 45 |
| 0.7 % | sorted | 59.94 | 0.20 | 80.7 | 0.80 | 0 |
| 1 % | fixed | 57.59 | 1.38 | 66.9 | 4.21 | 113 |
| 1 % | sorted | 59.68 | 0.37 | 80.6 | 0.83 | 1 |

At 1 % over all 200 unit sets, the order that the model measures for itself gained 13.57 dB of mean SFDR over the fixed order, 0.991 of the gain of the order from exact values (self_sort_gain; the CI row takes the first 50 sets).

![SNDR and SFDR against unit sigma](plots/sweep.png)

The published design reports 500 Monte Carlo runs of its 14-bit converter (High Linearity SAR ADC for Smart Sensor Applications, Table II). There the mean SFDR rises from 72.9 to 91.1 dB at 0.4 % unit sigma and from 85 to 102.9 dB at 0.1 %, about 18 dB at every sigma, and the mean SNDR rises from 67.7 to 78.1 dB at 0.4 %. In sortdac the sorted order holds the mean SFDR near 80.6 dB at every sigma up to 1 %, which is the floor that 10-bit quantisation sets in a 2048-point record. The gain over the fixed order therefore grows with the sigma, from 0.4 dB at 0.1 % to 6.5 dB at 0.4 % and 13.7 dB at 1 %, rather than staying at 18 dB. The SNDR is set by quantisation and noise, so sorting gains 0.5 dB at 0.4 % and 2.1 dB at 1 %. At the kit's 0.41 % the fixed order would already meet 58 dB on average, but at 1 % more than half of the fixed-order sets (113 of 200) fall below it, against 1 in sorted order.

## Linearity

`make linearity` converts 2^19 samples of a sine that overdrives full scale by 0.2 dB on the model at ff_hot, the corner with the lowest SNDR, with the block parameters of two mismatch samples, once in sorted order (ROT_MODE 2) and once in the fixed order. It takes INL and DNL from the code density and writes doc/results/linearity.csv (sample 1) and doc/plots/linearity.png. The figures below are from the model, run by `make linearity` on commit 0d3cd02 (2.5 minutes of wall time).

| Order | Worst INL, samples 1 and 2 | Worst DNL, samples 1 and 2 |
|---|---|---|
| sorted, ROT_MODE 2 | -0.33 and -0.37 LSB | -0.45 and -0.47 LSB |
| fixed | -0.49 and -0.74 LSB | -0.84 and -0.77 LSB |

![INL and DNL, sorted against fixed order](plots/linearity.png)

In the fixed order the MSB mismatch shows as a step of about 0.8 LSB at mid-scale and as the large DNL there. Sorting and rotation remove it. Both orders keep a sawtooth with a period of 16 codes and a DNL of about -0.4 LSB at each step of k. It comes from the LSB unit, which is about 1 % heavier than an MSB unit in the drawn array, because its extra top-plate wiring adds to it (the block simulation measured 3.74 fF against 3.70 fF at ss_cold). The 16 taps then span slightly more than one MSB unit. The same excess made the transistor conversion return 855 for the 854 input at ff_cold.

## Runs and their time

`.ci/run` on a clean clone of commit 3c320e9 took 33 minutes 36 seconds of wall time and 246 CPU-minutes on 8 cores. `make test` runs `signoff/sortdac.toml` on all eight cores and, beside it, the three block configurations one after another on two more. The budget for a CI run is 30 minutes of wall time, so this run was 3 minutes 36 seconds over it, and the overrun stands in `signoff/pending`. The converter's configuration alone spent 30.6 minutes on its rows and 2.2 minutes on its planted faults, which signoff runs after the rows. The CI run on commit 01bc28e, which differed only in the order of the analog core's instances and in one printed figure, took 31 minutes 55 seconds.

signoff starts the runs of the specification's rows first, in file order, and then those of the project's rows, so `signoff/sortdac.toml` lists the project rows with the longest runs (measurement_agreement, model_agreement_fast, logic_power) first. The model benches of one corner and sample share their block simulations, so model_self_measure, measurement_agreement and model_agreement_fast take those that model_sndr makes.

Wall time of each run in that CI run, with every core busy:

| Bench | Runs | Minutes a run | Work |
|---|---|---|---|
| conversion | 5 | 9.7 to 10.2 | whole converter on transistors, order written and read back, 8 frames |
| model_agreement | 5 | 8.7 to 11.2 | the conversion deck, then the model (block simulations shared with model_sndr at ff) |
| measurement_agreement | 2 | 13.0 | whole converter on transistors, 16 measurement frames, then the model |
| model_sndr | 20 | 1.9 to 3.0 | block simulations (about 1.5), the slot measurement and three conversions on the model |
| sampling_nyquist | 5 | 3.6 to 3.9 | sampling path on transistors, 15 frames |
| logic_flow | 1 | 10.3 | OpenROAD flow on two threads, timing and power |
| sampling_error | 5 | 2.5 to 2.7 | sampling path on transistors, 7 frames |
| power | 1 | 7.4 | whole converter on transistors, 8 frames |
| model_sorting | 1 | 6.6 | 200 unit sets in five orders and 50 measured orders on the model |
| comparator_offset | 50 | 0.1 to 0.2 | 12 short transients, mostly the kit's model loading |
| dac_settling | 5 | 0.6 to 1.0 | half-scale step |
| model_self_measure | 6 | 0.1 to 0.2 | the slot measurement on the model, block simulations shared with model_sndr |
| every other bench | 71 | at most 0.9 | comparator, tap, dither, unit measurement and logic benches |

The conversion-sized decks spend their steps at the clock edges. A profile of the conversion deck at tt (`rusage` and every time point written out, outside CI) found 19,036 accepted points, 37 % of them in the first 42 us, in which the host writes and reads back the order with EN low, about 52 points in each idle clock cycle from the breakpoints of the clock and the bridges, and about 1,500 points in each conversion frame, half of them within 3 ns after a clock edge where the unit drivers switch. Netlist expansion took another 55 to 60 s of every run. Neither a larger largest step (50 ns: 9 % fewer points, the same codes), Gear integration (13 % more points) nor a looser truncation tolerance (trtol 10: the same points) shortened it, and device bypass gave a wrong code, so these decks were left as they are.

The sampling decks were different: they ran with ngspice's default largest step, the 5 ns print step, over 36 and 76 us. Their largest step is now 20 ns, as in the block parameters' sampling path deck:

| Deck at tt | Largest step | Figure | Wall time of `signoff sim` |
|---|---|---|---|
| sampling_error | 5 ns | 0.05510 LSB | 3 min 7 s |
| sampling_error | 20 ns | 0.05547 LSB | 1 min 35 s |
| sampling_nyquist | 5 ns | 0.05893 LSB | 5 min 33 s |
| sampling_nyquist | 20 ns | 0.05990 LSB | 2 min 27 s |

Both pairs are `signoff sim` runs at tt on commit 636b89e and on the same commit with the step capped, with the extracted leaves; the wall times include the extraction of the leaves.

## Logic implementation

sar_logic (sar_ctrl, order_reg, unit_map and four clock gates) goes through the stock OpenROAD flow on sky130_fd_sc_hd by one script, `flow/run_flow.sh` (`make flow`). The flow repairs the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners together, and the script then times the routed block at each corner on its own with a 5 % derate and extracted parasitics, and takes its power at tt_025C_1v80 with the switching activity of the logic bench's power workload. The clock gates are the library's dlclkp_1, and all 384 order register bits are clocked through the write clock gate, so the register draws nothing between writes. Each analog pin carries the gate capacitance that it drives (SAMPLE 468 fF, an UP line 6.9 fF). SAR logic through the OpenROAD flow gives the settings and constraints.

| Figure | Value |
|---|---|
| route_violations | 0 (no DRC violation, no antenna net) |
| setup_slack_ns, worst of slow and fast | 83.4 ns (slow corner) |
| hold_slack_ns, worst of slow and fast | 0.160 ns (fast corner) |
| logic_power_uw at tt, MEAS low | 24.1 uW |
| size | 5,955 cells after synthesis, with 4 clock gates, at 40 % core utilisation |

These are from the routed layout with extracted parasitics, in the CI run on commit 3c320e9. The flow took 10.3 minutes of wall time there, on two threads with every core busy.

The measurement mode added about 1,000 cells to the 4,943 of the CI run on commit 256427a: the frame count, the exchange of positions 0 and 62, the thermometer map beside the weight map of every slot, and the dither selects. With MEAS low the thermometer code is held at 0 and the dither selects are static, yet the power at tt rose from 19.3 to 24.1 uW and the worst setup slack fell from 86.2 to 83.4 ns. Where the added power goes was not traced further; the power report of that run gives 16.6 uW to combinational cells, 3.8 uW to registers and 3.7 uW to the clock tree. The power goal still holds with room (48.1 against 100 uW), and the power of a conversion is the subject of later work.

Note that the UP lines reach their pins up to 7.1 ns after the falling edge at the slow corner, so the constraint is the DAC's 60 ns settling limit rather than the 5 ns that the timing plan gives the logic. At the fast corner SAMPLE falls about 30 ps before the earliest UP line rises, and the unit driver's own break-before-make margin (about 100 ps) has not been simulated with SAMPLE's wiring across the 128 drivers.
