# sar_logic constraints

set clk_period 312.5

# Clocks
# Registers take both edges of CLK, and the paths between a rising and a
# falling edge get the half period that the design gives them.
create_clock -name CLK -period $clk_period [get_ports CLK]

# CMPCLK is forwarded to the StrongARM as a generated clock on its port, so
# the comparator's decision is timed from the edge that starts it. The port
# has no output delay.
create_generated_clock -name CMPCLK -source [get_ports CLK] -combinational [get_ports CMPCLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set host_inputs [get_ports {RST_N EN MEAS ROT_MODE[*] ORD_WE ORD_ADDR[*] ORD_WDATA[*]}]
set host_outputs [get_ports {DOUT[*] DVALID ORD_RDATA[*] ORD_OK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
# The SR latch ends in an inverter of 1.68/0.84 um, a little stronger than inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CMP]

# Loads
# Each analog pin carries the gates that it drives, Cox W L + 2 Cgdo W for
# each device (nf = 1), with Cox 8.32 fF/um2 (nfet, tox 4.148 nm) and
# 8.16 fF/um2 (pfet, tox 4.23 nm), and Cgdo 0.245 fF/um (nfet), 0.239 fF/um
# (lvt nfet) and 0.052 fF/um (pfet). Sizes are W/L in um.
#   UP_P, UP_N: one unit driver, pfet 2/0.15 and 0.42/0.5, nfet 0.42/0.15
#     and 1/0.15: 6.9 fF
#   SAMPLE: 128 unit drivers (pfet 0.42/0.5, nfet 1/0.15: 3.50 fF each) and
#     two bootstrapped switches (pfet 1/0.15 and 4/0.15, nfet 2/0.15:
#     10.1 fF each): 468 fF
#   TOP: two top switches (lvt nfet 1/0.5, pfet and nfet 0.42/0.15): 11.9 fF
#   TAP: two tap muxes (lvt nfet, pfet and nfet 0.42/0.15): 4.0 fF
#   CMPCLK: the StrongARM's clock inverter, pfet 0.84/0.15, nfet
#     0.42/0.15: 1.8 fF
#   DTH_S, DTH_M: one switch of the P plate's dither cell, taken as a
#     transmission gate and the inverter for its complement, all minimum
#     devices (nfet 0.42/0.15 twice, pfet 0.42/0.15): 2.0 fF. The N plate's
#     cell is tied off.
# Wiring to the analog blocks is not counted. The host's inputs are taken as
# 10 fF.
set_load 0.0069 [get_ports {UP_P[*] UP_N[*]}]
set_load 0.468 [get_ports SAMPLE]
set_load 0.0119 [get_ports TOP]
set_load 0.0040 [get_ports {TAP[*]}]
set_load 0.0018 [get_ports CMPCLK]
set_load 0.0020 [get_ports {DTH_S[*] DTH_M[*]}]
set_load 0.010 $host_outputs

# Host ports
# The host is clocked by the rising edge of CLK. Its outputs get a fifth of
# the period for clock to output and wiring, and it takes ours on the next
# rising edge with the same fifth for its setup and wiring. Hold is left to
# this block, so the least delay is zero.
set host_budget [expr {0.2 * $clk_period}]
set_input_delay -clock CLK -max $host_budget $host_inputs
set_input_delay -clock CLK -min 0 $host_inputs
set_output_delay -clock CLK -max $host_budget $host_outputs
set_output_delay -clock CLK -min 0 $host_outputs

# Comparator
# CMP changes no earlier than the CMPCLK edge that starts a decision and no
# later than the comparator's 15 ns decision limit after it.
set_input_delay -clock CMPCLK -max 15 [get_ports CMP]
set_input_delay -clock CMPCLK -min 0 [get_ports CMP]

# Analog outputs
# Each output to the analog blocks must settle 60 ns, the DAC's settling
# limit, before the next edge of CLK. A trial applied on a falling edge then
# leaves the limit before the comparator's rising edge, and TOP opens the top
# plates well before SAMPLE falls. Both edges are references for every port,
# and the nearer next edge binds.
set analog_outputs [get_ports {UP_P[*] UP_N[*] TAP[*] DTH_S[*] DTH_M[*] SAMPLE TOP}]
set_output_delay -clock CLK -max 60 $analog_outputs
set_output_delay -clock CLK -min 0 $analog_outputs
set_output_delay -clock CLK -clock_fall -max 60 -add_delay $analog_outputs
set_output_delay -clock CLK -clock_fall -min 0 -add_delay $analog_outputs
