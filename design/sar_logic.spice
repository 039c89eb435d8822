* SAR logic through d_cosim

* XSPICE reads brackets as vectors, so every net on these ports must be
* named without brackets (UP_P63, not UP_P[63]). The bridges draw no supply
* current, and VDD and VSS are not connected inside.
.subckt sar_logic CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4
+ ORD_ADDR3 ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3
+ ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 MEAS CMP SAMPLE TOP CMPCLK UP_P63 UP_P62
+ UP_P61 UP_P60 UP_P59 UP_P58 UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51
+ UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41 UP_P40
+ UP_P39 UP_P38 UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29
+ UP_P28 UP_P27 UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18
+ UP_P17 UP_P16 UP_P15 UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7
+ UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59
+ UP_N58 UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48
+ UP_N47 UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37
+ UP_N36 UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26
+ UP_N25 UP_N24 UP_N23 UP_N22 UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15
+ UP_N14 UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3
+ UP_N2 UP_N1 UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5
+ TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3 DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0 DOUT9 DOUT8
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID ORD_RDATA5 ORD_RDATA4
+ ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK VDD VSS

* logic thresholds and edges
.model sar_logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p
+ fall_delay=1p)
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)
.model sar_logic_core d_cosim(simulation="$ROOT/build/rtl/sar_logic.so"
+ delay=1n)

* inputs
ain [CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3
+ ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2
+ ORD_WDATA1 ORD_WDATA0 MEAS CMP] [clk_d rst_n_d en_d rot_mode1_d rot_mode0_d
+ ord_we_d ord_addr5_d ord_addr4_d ord_addr3_d ord_addr2_d ord_addr1_d
+ ord_addr0_d ord_wdata5_d ord_wdata4_d ord_wdata3_d ord_wdata2_d ord_wdata1_d
+ ord_wdata0_d meas_d cmp_d] sar_logic_in

* logic, outputs in the header order of the wrapper
alogic [clk_d rst_n_d en_d rot_mode1_d rot_mode0_d ord_we_d ord_addr5_d
+ ord_addr4_d ord_addr3_d ord_addr2_d ord_addr1_d ord_addr0_d ord_wdata5_d
+ ord_wdata4_d ord_wdata3_d ord_wdata2_d ord_wdata1_d ord_wdata0_d meas_d cmp_d]
+ [up_p63_d up_p62_d up_p61_d up_p60_d up_p59_d up_p58_d up_p57_d up_p56_d
+ up_p55_d up_p54_d up_p53_d up_p52_d up_p51_d up_p50_d up_p49_d up_p48_d
+ up_p47_d up_p46_d up_p45_d up_p44_d up_p43_d up_p42_d up_p41_d up_p40_d
+ up_p39_d up_p38_d up_p37_d up_p36_d up_p35_d up_p34_d up_p33_d up_p32_d
+ up_p31_d up_p30_d up_p29_d up_p28_d up_p27_d up_p26_d up_p25_d up_p24_d
+ up_p23_d up_p22_d up_p21_d up_p20_d up_p19_d up_p18_d up_p17_d up_p16_d
+ up_p15_d up_p14_d up_p13_d up_p12_d up_p11_d up_p10_d up_p9_d up_p8_d up_p7_d
+ up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d up_n63_d up_n62_d
+ up_n61_d up_n60_d up_n59_d up_n58_d up_n57_d up_n56_d up_n55_d up_n54_d
+ up_n53_d up_n52_d up_n51_d up_n50_d up_n49_d up_n48_d up_n47_d up_n46_d
+ up_n45_d up_n44_d up_n43_d up_n42_d up_n41_d up_n40_d up_n39_d up_n38_d
+ up_n37_d up_n36_d up_n35_d up_n34_d up_n33_d up_n32_d up_n31_d up_n30_d
+ up_n29_d up_n28_d up_n27_d up_n26_d up_n25_d up_n24_d up_n23_d up_n22_d
+ up_n21_d up_n20_d up_n19_d up_n18_d up_n17_d up_n16_d up_n15_d up_n14_d
+ up_n13_d up_n12_d up_n11_d up_n10_d up_n9_d up_n8_d up_n7_d up_n6_d up_n5_d
+ up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d sample_d top_d cmpclk_d tap15_d
+ tap14_d tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d tap7_d tap6_d tap5_d
+ tap4_d tap3_d tap2_d tap1_d tap0_d dth_s3_d dth_s2_d dth_s1_d dth_s0_d
+ dth_m1_d dth_m0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d dvalid_d ord_rdata5_d ord_rdata4_d ord_rdata3_d
+ ord_rdata2_d ord_rdata1_d ord_rdata0_d ord_ok_d] sar_logic_core

* outputs
aout [up_p63_d up_p62_d up_p61_d up_p60_d up_p59_d up_p58_d up_p57_d up_p56_d
+ up_p55_d up_p54_d up_p53_d up_p52_d up_p51_d up_p50_d up_p49_d up_p48_d
+ up_p47_d up_p46_d up_p45_d up_p44_d up_p43_d up_p42_d up_p41_d up_p40_d
+ up_p39_d up_p38_d up_p37_d up_p36_d up_p35_d up_p34_d up_p33_d up_p32_d
+ up_p31_d up_p30_d up_p29_d up_p28_d up_p27_d up_p26_d up_p25_d up_p24_d
+ up_p23_d up_p22_d up_p21_d up_p20_d up_p19_d up_p18_d up_p17_d up_p16_d
+ up_p15_d up_p14_d up_p13_d up_p12_d up_p11_d up_p10_d up_p9_d up_p8_d up_p7_d
+ up_p6_d up_p5_d up_p4_d up_p3_d up_p2_d up_p1_d up_p0_d up_n63_d up_n62_d
+ up_n61_d up_n60_d up_n59_d up_n58_d up_n57_d up_n56_d up_n55_d up_n54_d
+ up_n53_d up_n52_d up_n51_d up_n50_d up_n49_d up_n48_d up_n47_d up_n46_d
+ up_n45_d up_n44_d up_n43_d up_n42_d up_n41_d up_n40_d up_n39_d up_n38_d
+ up_n37_d up_n36_d up_n35_d up_n34_d up_n33_d up_n32_d up_n31_d up_n30_d
+ up_n29_d up_n28_d up_n27_d up_n26_d up_n25_d up_n24_d up_n23_d up_n22_d
+ up_n21_d up_n20_d up_n19_d up_n18_d up_n17_d up_n16_d up_n15_d up_n14_d
+ up_n13_d up_n12_d up_n11_d up_n10_d up_n9_d up_n8_d up_n7_d up_n6_d up_n5_d
+ up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d sample_d top_d cmpclk_d tap15_d
+ tap14_d tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d tap7_d tap6_d tap5_d
+ tap4_d tap3_d tap2_d tap1_d tap0_d dth_s3_d dth_s2_d dth_s1_d dth_s0_d
+ dth_m1_d dth_m0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d dvalid_d ord_rdata5_d ord_rdata4_d ord_rdata3_d
+ ord_rdata2_d ord_rdata1_d ord_rdata0_d ord_ok_d] [UP_P63 UP_P62 UP_P61 UP_P60
+ UP_P59 UP_P58 UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49
+ UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41 UP_P40 UP_P39 UP_P38
+ UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29 UP_P28 UP_P27
+ UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16
+ UP_P15 UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4
+ UP_P3 UP_P2 UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58 UP_N57
+ UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48 UP_N47 UP_N46
+ UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36 UP_N35
+ UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24
+ UP_N23 UP_N22 UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13
+ UP_N12 UP_N11 UP_N10 UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1
+ UP_N0 SAMPLE TOP CMPCLK TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7
+ TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3 DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID ORD_RDATA5
+ ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK] sar_logic_out

.ends sar_logic
