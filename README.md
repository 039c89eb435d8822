# sortdac

sortdac is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on SKY130 for a body-worn biosignal front end. Each side has a capacitor DAC of 64 unary MSB units and one LSB unit, all cap_mim_m3_1 at the smallest size the MIM rules allow (W = L = 1 um, 2.65 fF). A 4-bit res_high_po string drives the LSB unit through a transmission-gate tap mux. The MSB units are used in measured, sorted, grouped and rotated order, the technique of High Linearity SAR ADC for Smart Sensor Applications (Fan et al., ISCAS 2018, Section III and Fig. 6), so their poor matching is absorbed without larger units or trim. A resistively loaded preamp ahead of a StrongARM latch decides each bit, bootstrapped switches sample the input on the bottom plates, and synchronous SystemVerilog logic runs the conversion and maps each trial code onto the sorted units. A decoupling cell (ref_decap) sits across the reference pins.

```
VINP --[bootstrap_switch]-- BUSP --[unit_driver x64]--[cdac_array P: 64 MSB + LSB]-- TOPP --+
                                            LSB unit <-- tap_mux P <--+                      |
VREFP --[rstring: 16 x res_high_po]-- tap 8 = VCM --[top_switch P/N]--+-- taps              [comparator: preamp, StrongARM, SR latch] --> CMP
VREFN --+                                   LSB unit <-- tap_mux N <--+ (tap 16 - i)         |
VINN --[bootstrap_switch]-- BUSN --[unit_driver x64]--[cdac_array N]------------------ TOPN --+
CLK, RST_N, EN, ROT_MODE, ORD_* --> [sar_logic: sar_ctrl, order_reg, unit_map] --> SAMPLE, TOP, CMPCLK, UP_P, UP_N, TAP --> DOUT, DVALID, ORD_RDATA, ORD_OK
```

## Results

The sortdac datasheet in doc/ is the user guide, with every row, its corner and source, the measurement mode, the model's sweeps and the logic's figures. Every figure below is from the CI run on commit 3c320e9 (`.ci/run` on a clean clone, 33 minutes 36 seconds of wall time and 246 CPU-minutes on 8 cores). All four configurations ended SIGNOFF PASS: `signoff/sortdac.toml` with every row of the specification, every project row and the power goal, `signoff/cdac_array.toml`, `signoff/comparator.toml` and `signoff/sampling_switch.toml`. The run was 3 minutes 36 seconds over CI's budget of 30 minutes, which `signoff/pending` lists; the datasheet's section Runs and their time says where the time goes. Eight leaves are drawn and simulated as extracted (capacitance only) in every bench: cdac_array, the five comparator leaves (preamp, comparator_bias, bias_decap, strongarm, sr_latch), bootstrap_switch and top_switch. The unit drivers, the string, the tap muxes, the dither cells and ref_decap are simulated as netlisted from xschem, with estimated wire loads. Mismatch is off unless samples are given. "Model" marks the real-number model, whose parameters come from block simulations at the same corner and sample.

| Row | Limit | Figure | Bench and corner | Source |
|---|---|---|---|---|
| comparator_noise | at most 400 uV | 207 uV (worst; 123 to 207 uV) | comparator_noise at every corner (estimate from .noise) | extracted comparator |
| comparator_offset | sigma at most 6 mV | 3.06 mV | comparator_offset at tt, 30 seeded samples | extracted comparator |
| comparator_decision | at most 15 ns | 1.06 ns | comparator_decision at ss_cold | extracted comparator |
| dac_settling | at most 60 ns | 17.1 ns | dac_settling at ss_hot, 15.9 ns in `signoff/cdac_array.toml` | extracted leaves |
| conversion_typical | at most 2 LSB | 0 LSB | conversion at tt | transistors, extracted leaves |
| conversion | at most 2 LSB | 1 LSB at ff_cold and ff_hot, 0 LSB at the other corners | conversion at every corner | transistors, extracted leaves |
| sndr | at least 58 dB | 59.29 dB (worst; 59.29 to 60.35 dB) | model_sndr at every corner, 4 seeded samples each, order from the model's own measurement | model |
| power | at most 100 uW | 24.0 uW | power at tt | transistors, extracted leaves |
| model_agreement | at most 1 LSB | 0 LSB | model_agreement at tt | model and transistors |
| sorting_sfdr_gain (stretch) | at least 6 dB | 13.7 dB | model_sorting at tt, 200 unit sets at 1 % | model |
| sorting_sfdr_spread (stretch) | at most 0.5 | 0.198 | model_sorting at tt | model |
| logic_bench | 0 failures | 0 | logic_bench (Icarus) | logic |
| logic_reset | 0 unknown outputs | 0 | logic_reset (Icarus) | logic |
| logic_route | 0 violations | 0 | logic_flow | routed logic |
| logic_setup_slack | at least 0 ns | 83.4 ns | logic_flow, slow and fast, 5 % derate | routed logic |
| logic_hold_slack | at least 0 ns | 0.160 ns | logic_flow, slow and fast, 5 % derate | routed logic |
| power goal (power plus logic_power) | at most 100 uW | 48.1 uW | power and logic_flow at tt | transistors and routed logic |
| sndr_typical (project row) | at least 58 dB | 59.95 dB (worst) | model_sndr at tt, 2 samples | model |
| logic_power (project row) | at most 75 uW | 24.1 uW | logic_flow at tt, MEAS low | routed logic |
| dac_settling_corners (project row) | at most 60 ns | 17.1 ns (worst; 5.7 to 17.1 ns) | dac_settling at every corner | extracted leaves |
| sampling_error (project row) | at most 0.25 LSB | 0.062 LSB (worst; 0.042 to 0.062 LSB) | sampling_error (10 kHz) at every corner | transistors, extracted leaves |
| sampling_nyquist (project row) | at most 0.25 LSB | 0.071 LSB (worst; 0.047 to 0.071 LSB) | sampling_nyquist (93.3 kHz) at every corner | transistors, extracted leaves |
| tap_settling (project row) | at most 60 ns | 8.3 ns (worst; 4.6 to 8.3 ns) | tap_settling at every corner | schematic string and tap muxes, extracted switches and comparator |
| unit_measurement (project row) | at most 0.02 % | 1.8e-6 % | unit_measurement at tt, 2 seeded samples | extracted array |
| comparator_tail_headroom (project row) | at least 50 mV | 178 mV (least; 178 to 363 mV) | comparator_headroom at every corner, common mode 0.65, 0.75 and 0.85 V | extracted comparator |
| comparator_noise_common_mode (project row) | at most 400 uV | 207 uV (worst) | comparator_noise at every corner, common mode 0.65 and 0.85 V | extracted comparator |
| comparator_decision_common_mode (project row) | at most 15 ns | 1.07 ns (worst) | comparator_decision at every corner, common mode 0.65 and 0.85 V | extracted comparator |
| comparator_offset_extremes (project row) | sigma at most 6 mV | 4.38 mV (worst) | comparator_offset at ss_cold and ff_hot, 10 seeded samples each | extracted comparator |
| dither_gap (project row) | at most 0.15 LSB | 0.130 LSB (worst; 0.126 to 0.130 LSB) | dither_steps at every corner | dither cell on the schematic, extracted array and comparator |
| slot_error (project row) | at most 0.25 slot sigma | 0.144 (worst; 0.100 to 0.144), after a least-squares gain and offset common to the 64 slots | model_self_measure at tt, ss_cold and ff_hot, 2 seeded samples each | model |
| measurement_frames (project row) | at most 1,048,576 | 258,048 | model_self_measure, the same runs | model |
| self_sort_gain (project row) | at least 0.9 | 1.014 | model_sorting at tt, 50 unit sets at 1 % | model |
| measurement_agreement (project row) | at most 0.25 LSB | 0.125 LSB (worst; 0.125 and 0 LSB) | measurement_agreement at tt, 2 seeded samples | model and transistors |
| measurement_codes (project row) | at most 1 LSB | 1 LSB in both samples | measurement_agreement at tt, 2 seeded samples | model and transistors |
| model_agreement_fast (project row) | at most 1 LSB | 1 LSB in every sample | model_agreement at ff_cold and ff_hot, 2 seeded samples each | model and transistors |
| sampling_nyquist in `signoff/sampling_switch.toml` (project row) | at most 0.25 LSB | 0.068 LSB (worst) | sampling_nyquist at tt, ss_hot and ff_cold | extracted switches, other blocks on their schematics |
| DRC, LVS of the eight drawn leaves | zero errors, a match | zero errors, every leaf matched | `signoff/cdac_array.toml`, `signoff/comparator.toml`, `signoff/sampling_switch.toml` (Magic and KLayout DRC) | drawn leaves |

All four planted faults were caught in that run: the preamp's tail length by comparator_tail_headroom, its load length by sndr_typical, the rotation sign in unit_map and a dither step sequence that slices the wrong bits of the frame count by logic_bench, and the plate spacing of the array by Magic's DRC.

The conversion bench writes a sorted order built from `tests/cases/unit_values.txt`, reads all 64 entries back and checks the unit switches of the first trial, then converts the centres of codes 31, 170, 341, 500, 523, 683, 854 and 992 with rotation, MEAS low. Every corner returned exactly those codes, except 855 for the 854 input at ff_cold and ff_hot. The LSB unit of the drawn array is about 1 % heavier than an MSB unit, which the model's linearity run shows as a DNL of about -0.4 LSB at every 16th code (see the note on the LSB unit's top-plate coupling). The power row covers the transistors only. The logic runs through d_cosim, which draws nothing in ngspice, so its power comes from the routed block.

The comparator is the first instance of the converter's analog core, because ngspice draws mismatch in the order of the instances: under a mismatch sample the converter's comparator then has the offset that the model takes from its comparator decks, and the model's codes follow the transistors' within 1 LSB (see the note on the model's comparator offset). The sndr row now judges the order that the model measures for itself in its measurement mode, the only route to the order that a chip has; model_sndr also prints the SNDR in the order from exact unit values and in the fixed order (datasheet, Real-number model). The model carries the sampling error as a polynomial of the input and the settling's slow tail, and takes its top-plate capacitance from the circuit.

| Drawn leaf | Area | Layout page |
|---|---|---|
| cdac_array | 1168 um² | Capacitor array layout |
| preamp | 1654 um² | Comparator layout |
| comparator_bias | 2141 um² | Comparator layout |
| bias_decap | 534 um² | Comparator layout |
| strongarm | 98 um² | StrongARM latch layout |
| sr_latch | 519 um² | Comparator layout |
| bootstrap_switch | 1873 um² | Sampling switch layout |
| top_switch | 102 um² | Sampling switch layout |

The areas are from the same CI run. The runs at the crossings of the corners, the comparator's noise estimate and the reference pins are described in doc/, and the crossings were run before the leaves were drawn.

## Use

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog 13, xschem, Magic, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest and numpy, and the `signoff` sign-off tool. `make layout-png`, which redraws the pictures of the drawn leaves, also needs the klayout module of the Python in `PYTHON_EXE`, and the plot targets below need matplotlib. `signoff` is required: it runs every bench at every corner and judges each figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Convert the eight DC inputs at the typical corner and print their codes:

```
make convert
```

Take sar_logic through the OpenROAD flow on sky130_fd_sc_hd into `build/flow`, and print its routing violations, its worst slack at the slow and fast corners and its power at tt (see SAR logic through the OpenROAD flow, in doc/):

```
make flow
```

Run the model's longer records, which CI does not run, and redraw their plots in doc/plots (their tables go to doc/results):

| Target | What it runs | Time |
|---|---|---|
| `make sweep` | unit sigma 0.1 to 1 %, 200 unit sets each, sorted against fixed order, at tt, and at 1 % also sorted by the model's own measurement | about 18 minutes |
| `make linearity` | INL and DNL by code density at ff_hot, sorted against fixed order, 2 mismatch samples | about 2.5 minutes |
| `make spectrum` | the model_sndr bench at ff_hot, 2 samples, and the spectrum of sample 2 | about 2 minutes |

Run the tests and the whole sign-off of all four configurations, `signoff/sortdac.toml` for the converter and `signoff/cdac_array.toml`, `signoff/comparator.toml` and `signoff/sampling_switch.toml` for the drawn leaves (this is what CI runs):

```
make test
```

### Logic benches

The SAR logic is checked in Icarus by two command benches, which `make test` runs through `signoff run`. You can also run each on its own:

| Target | Bench | Last line |
|---|---|---|
| `make logic-bench` | `tests/logic/logic_bench.sv`, sar_logic inside the ideal real-number model | `failures = N`, the number of failed cases |
| `make logic-reset` | `tests/logic/logic_reset.sv`, sar_logic alone, RST_N low from time zero | `unknown_outputs = N`, output bits seen X or Z after the release |
| `make logic-vcd` | the power workload of `logic_bench.sv` alone | `failures = N` for its one case |

logic_bench converts every code centre in each ROT_MODE, writes and reads back the order register, and checks the unit switches, the rotation sequence, ORD_OK, writes while EN is high, EN falling inside a frame and reset inside a conversion. A target that can't compile or run, or whose run ends without its last line, exits non-zero.

The power workload writes the order that `tools/order_builder.py` builds from `tests/cases/unit_values.txt`, converts 32 frames of a -1 dBFS sine (5 cycles, 31.25 kHz) in ROT_MODE 2, and dumps the sar_logic instance to `build/logic/sar_logic.vcd` (set `LOGIC_VCD` to move it). The VCD scope of that instance is `logic_bench.model.dut`.

## Converter

The input is sampled on the bottom plates. During tracking the top plates sit on VCM (tap 8 of the string) and the 64 MSB bottom plates of each side sit on the input bus behind the bootstrapped switch. TOP falling is the sampling instant. For a trial code c = 16 k + l the P side puts k units on VREFP and its LSB unit on tap l, and the N side puts 63 - k units on VREFP and its LSB unit on tap 16 - l, so the threshold is (c - 512) LSB with LSB = 2 VREF / 1024 = 2.93 mV. DOUT is offset binary, and code c covers differential inputs from (c - 512) to (c - 511) LSB.

The comparator works for a top-plate common mode of 0.65 to 0.85 V. Over that range its preamp tail stays at least 50 mV above saturation at every corner (172 mV at the least), and the noise and decision rows hold at both ends.

Drive VREFP from a 1.5 V source with at least 100 pF to ground at the package pin, and ground VREFN at the same point. On chip, ref_decap places 25 pF across the two pins behind about 12 Ohm, so the macro tolerates a bond wire of up to 2 nH and 0.5 Ohm on each reference pin. The string draws 3.75 uA from the reference, and a 32-unit step draws about 130 fC.

A frame takes 16 cycles of the 3.2 MHz CLK.

| Cycles | Phase | Action |
|---|---|---|
| 15, 0 to 3 | track | SAMPLE and TOP high, bottom plates on the buses, top plates on VCM, both taps at 8 |
| 4, rising edge | sample | TOP falls |
| 4, falling edge | hold | SAMPLE falls, first trial c = 512 applied |
| 5 to 14 | bits 9 to 0 | CMPCLK high evaluates, CMP taken at the falling edge, next trial applied |
| 15, rising edge | output | DOUT updates, DVALID high for one cycle |

### Sorted order

Slot u holds unit u of each array. The macro measures its own slots in its measurement mode: with MEAS and EN high and both inputs quiet at the common mode, frames use a thermometer map, alternate A and B frames exchange positions 0 and 62, and a dither cell on the P top plate steps through eight states of about 0.13 LSB, one cycle every 16 frames. The host writes the slot under test to position 0 against the reference slot 62 with EN low, waits for ORD_OK, takes 4096 codes with EN and MEAS high, and repeats for all 63 slots: 258,048 frames and about 1.3 s at 200 kS/s. `tools/measure_slots.py RECORD --out ORDER` forms each slot's value, (sum of B codes - sum of A codes) / 2048, which the comparator's offset and every other slot cancel out of, and `tools/order_builder.py` ranks the 64 values and places them in the sequence C1, C64, C3, C62, ... C2, C63, breaking exact ties by the lower slot. The datasheet gives the procedure step by step. The host then writes each slot's position into the order register while EN is low. In simulation, `tools/measure_units.py` measures the 128 units by charge sharing on the top plates of a sample's netlist; that is the simulation's check of the capacitance that the netlist holds and the model benches' exact reference, not a host's method, because the top plates are not pins. Position p belongs to group p div 16, and with rotation state r the group's role is (group + r) mod 4. Roles 0 and 1 carry bit 5 of k, role 2 carries bit 4, and role 3 carries bits 3 to 0 (offsets 0 to 7, 8 to 11, 12 and 13, 14) with offset 15 as the spare.

| ROT_MODE | Rotation from frame to frame |
|---|---|
| 0 | held at 0 |
| 1 | 0, 1, 2, 3, 0, ... |
| 2 | steps of 1, 2 or 3 from an LFSR (default) |
| 3 | 0, 1, 2, 3, 2, 1, ... |

The register resets to the fixed unsorted order (position u for slot u). After each write the logic scans the 64 entries, and a frame uses the written order only when they form a permutation. Otherwise it converts with the fixed order and holds ORD_OK low.

### Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 1.5 V a side, full scale +-1.5 V |
| VREFP, VREFN | in | 1.5 V reference and its return |
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 3.2 MHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| EN | in | high converts; low holds the switches open and turns the preamp bias off |
| MEAS | in | high with EN runs measurement frames, taken at the frame edge |
| ROT_MODE[1:0] | in | rotation mode |
| ORD_WE, ORD_ADDR[5:0], ORD_WDATA[5:0] | in | order register write, ignored while EN is high |
| ORD_RDATA[5:0] | out | order register entry at ORD_ADDR |
| ORD_OK | out | the register holds a permutation |
| DOUT[9:0], DVALID | out | offset-binary code and its one-cycle strobe |

The comparator's SR latch has no reset, so its output is unknown from power-up until the first decision. The logic takes CMP only at the falling edges of a frame's bit cycles, after a decision.

In SPICE the converter is `sortdac` in `design/sortdac.spice`, with `sortdac_analog` (every analog block as transistors) and `sar_logic` (the SystemVerilog logic through d_cosim and Verilator, `design/sar_logic.spice`) below it.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and the SPICE levels above them |
| layout/ | Magic scripts of the drawn leaves (cdac_array, the five comparator leaves, bootstrap_switch and top_switch) and the device-row procedures that three of them share |
| rtl/ | sar_logic and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the converter, one file a block |
| flow/ | OpenROAD flow configuration, constraints, scripts and clock gate of sar_logic |
| benches/ | ngspice benches, the conversion bench's host, the model benches and their harness |
| offline/ | configurations and decks of the runs made outside CI (corner crossings, reference bond wires, StrongARM noise check) |
| tools/ | unit measurement, order builder, block parameters, model runner, spectrum and linearity, top netlist writer, sampling deck writer, plots, layout picture |
| signoff/ | sortdac.toml, cdac_array.toml, comparator.toml, sampling_switch.toml, the locked limits, the pending list |
| tests/ | pytest and logic tests; tests/cases/ holds the project's own inputs and tests/faults/ the planted faults |
| doc/ | datasheet, design review, design failure notes, layouts of the array, the comparator, the StrongARM latch and the sampling switches, corner crossings, comparator noise, reference pins, logic flow; results/ holds the tables of make sweep and make linearity |
