# SAR logic through the OpenROAD flow

sar_logic (sar_ctrl, order_reg, unit_map and four clock gates) is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts under `FLOW_HOME`. One script, `flow/run_flow.sh`, runs the flow in a folder of its own, times the routed block at the slow and fast corners, and reports its power at the typical corner with the switching activity of the logic bench's power workload. Sign-off runs it as the command bench logic_flow of `signoff/sortdac.toml`.

## Running the flow

Run it into `build/flow`, or into any folder that you name:

```
make flow
flow/run_flow.sh build/flow_trial
```

The script empties `orfs/` in that folder, runs the flow from synthesis to its final report there, and writes the timing and power sessions to `sta/` and the power workload's run to `activity/`. It prints its progress and ends with the four figures that sign-off judges. Any tool that stops, a missing report, a check_setup warning other than the CMPCLK port, or a VCD that matches no net makes it exit with status 1. On two cores it takes about 6 minutes of wall time and 10.5 minutes of CPU time, of which global and detailed routing take about 4.5 minutes.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis front end | read_slang | reads the SystemVerilog in rtl/ |
| Clock gates | `flow/clock_gate.sv`, sky130_fd_sc_hd__dlclkp_1 | replaces the latch and AND of `rtl/clock_gate.sv` in synthesis only |
| Corners | slow: ss_100C_1v60, fast: ff_n40C_1v95 | the flow repairs both |
| Floorplan | 40 % core utilisation, placement density 0.55 | |
| Clock tree | clkbuf_4 and clkbuf_8, no latency balancing, no dummy loads | saves 9.5 uW at tt for 7 more hold buffers |
| Hold margin | 0.1 ns | |
| Global routing | met1 derated by 0.7, met2 by 0.5 | violations after the detailed router's first pass fell from 2,700 to 1,300 |
| Detailed routing | one access point a pin | pin access takes about 16 s in place of 60 s |

## Constraints

The SDC is `flow/sar_logic.sdc`. CLK has a period of 312.5 ns. Registers take both edges, and paths between a rising and a falling edge get half a period. CMPCLK is a generated clock on its own port, so the comparator's decision counts from the edge that starts it. Every path carries a derate of 0.95 early and 1.05 late.

| Ports | Reference | Budget | Load |
|---|---|---|---|
| RST_N, EN, ROT_MODE, ORD_WE, ORD_ADDR, ORD_WDATA | CLK rising | arrive 0 to 62.5 ns after the edge (host register) | driven by buf_2 |
| CMP | CMPCLK rising | arrive 0 to 15 ns after the edge (decision limit) | driven by inv_1 |
| DOUT, DVALID, ORD_RDATA, ORD_OK | CLK rising | settle 62.5 ns before the next edge (host setup) | 10 fF |
| UP_P, UP_N | CLK, both edges | settle 60 ns before the next edge (DAC settling limit) | 6.9 fF |
| TAP | CLK, both edges | as UP | 4.0 fF |
| SAMPLE | CLK, both edges | as UP | 468 fF |
| TOP | CLK, both edges | as UP | 11.9 fF |
| CMPCLK | generated clock | none | 1.8 fF |

The loads are the gate capacitance of the devices on each net, worked out in the SDC from their sizes and the kit's oxide thickness and overlap capacitance. Wiring to the analog blocks is not included.

## Sign-off figures

The timing sessions read the routed block with one corner's Liberty at a time and extract it with the kit's OpenRCX rules (max RC at the slow corner, min RC at the fast one). The power session uses tt_025C_1v80 with nominal RC. It annotates the ports through read_vcd and every other net that kept one of its RTL names through the activity that `flow/vcd_activity.py` reads from the same VCD, because the netlist is flat and read_vcd finds ports only. The remaining nets take propagated activity.

These figures are from the routed and extracted layout, in the CI run on commit 23963a9 (bench logic_flow):

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 (no DRC violation, no antenna net) | logic_route, at most 0 |
| setup_slack_ns | 86.15 (slow corner, use_written_order to UP_N[53]) | logic_setup_slack, at least 0 |
| hold_slack_ns | 0.158 (fast corner, running to lfsr[0] behind the frame clock gate) | logic_hold_slack, at least 0 |
| logic_power_uw | 19.3 | logic_power, at most 75; with the power row, the goal of 100 uW |

The block is 296.5 um square, with 4,943 cells (505 registers, 4 clock gates, 1,144 tap cells) and 665 of its 3,864 nets annotated from the VCD.

With the measurement mode (MEAS, the frame count, the exchange of positions 0 and 62, the thermometer map and the dither selects), the CI run on commit 3c320e9 gave no routing violation, 83.4 ns of setup slack at the slow corner, 0.160 ns of hold slack at the fast corner and 24.1 uW at tt with MEAS low, from 5,955 cells after synthesis. The datasheet's Logic implementation gives the breakdown of that power.

## Switching activity

The VCD comes from the power workload of the logic bench (`make logic-vcd`). It writes the order that `tools/order_builder.py` builds from `tests/cases/unit_values.txt`, converts 32 frames of a -1 dBFS sine in ROT_MODE 2 with the ideal model around the logic, and dumps the sar_logic instance (`logic_bench.model.dut`) from the end of the order write, so the 161 us of the dump are conversion only. A first run took its activity from the older logic testbench, which writes and scans the order register far more often than a conversion does, and gave 37.8 uW.
