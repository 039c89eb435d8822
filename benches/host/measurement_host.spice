* Measurement bench host through d_cosim

* Nets on these ports must be named without brackets, as for sar_logic.
.subckt measurement_host RST_N EN MEAS ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5
+ ORD_ADDR4 ORD_ADDR3 ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4
+ ORD_WDATA3 ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 ERR CLK DVALID ORD_OK ORD_RDATA5
+ ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 DOUT9 DOUT8 DOUT7
+ DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS

* logic thresholds and edges
* Two d_cosim instances with the same irreversible value crash ngspice 45,
* so the host takes 2 and sar_logic keeps the default of 1.
.model measurement_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model measurement_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model measurement_core d_cosim(simulation="$ROOT/build/rtl/measurement_host.so" delay=1n irreversible=2)

* inputs
ain [CLK DVALID ORD_OK ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1
+ ORD_RDATA0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0]
+ [clk_d dvalid_d ord_ok_d ord_rdata5_d ord_rdata4_d ord_rdata3_d ord_rdata2_d
+ ord_rdata1_d ord_rdata0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d
+ dout3_d dout2_d dout1_d dout0_d] measurement_in

* host
ahost [clk_d dvalid_d ord_ok_d ord_rdata5_d ord_rdata4_d ord_rdata3_d
+ ord_rdata2_d ord_rdata1_d ord_rdata0_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] [rst_n_d en_d meas_d
+ rot_mode1_d rot_mode0_d ord_we_d ord_addr5_d ord_addr4_d ord_addr3_d
+ ord_addr2_d ord_addr1_d ord_addr0_d ord_wdata5_d ord_wdata4_d ord_wdata3_d
+ ord_wdata2_d ord_wdata1_d ord_wdata0_d err_d] measurement_core

* outputs
aout [rst_n_d en_d meas_d rot_mode1_d rot_mode0_d ord_we_d ord_addr5_d
+ ord_addr4_d ord_addr3_d ord_addr2_d ord_addr1_d ord_addr0_d ord_wdata5_d
+ ord_wdata4_d ord_wdata3_d ord_wdata2_d ord_wdata1_d ord_wdata0_d err_d]
+ [RST_N EN MEAS ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3
+ ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2
+ ORD_WDATA1 ORD_WDATA0 ERR] measurement_out

.ends measurement_host
