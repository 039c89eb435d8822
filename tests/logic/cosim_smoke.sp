SAR logic and host through d_cosim, ideal comparator

.param vdd=1.8

* supply and clock
vdd VDD 0 {vdd}
vclk CLK 0 PULSE(0 {vdd} 156.15n 200p 200p 156.05n 312.5n)

* input in half-LSB units, one value a frame
vin VIN 0 PWL(0 -961 46650n -961 46651n 961 51650n 961 51651n 23 56650n 23 56651n -23)

* ideal differential DAC and comparator
bup_p NP 0 V = (v(UP_P0) + v(UP_P1) + v(UP_P2) + v(UP_P3) + v(UP_P4) +
+ v(UP_P5) + v(UP_P6) + v(UP_P7) + v(UP_P8) + v(UP_P9) + v(UP_P10) +
+ v(UP_P11) + v(UP_P12) + v(UP_P13) + v(UP_P14) + v(UP_P15) + v(UP_P16) +
+ v(UP_P17) + v(UP_P18) + v(UP_P19) + v(UP_P20) + v(UP_P21) + v(UP_P22) +
+ v(UP_P23) + v(UP_P24) + v(UP_P25) + v(UP_P26) + v(UP_P27) + v(UP_P28) +
+ v(UP_P29) + v(UP_P30) + v(UP_P31) + v(UP_P32) + v(UP_P33) + v(UP_P34) +
+ v(UP_P35) + v(UP_P36) + v(UP_P37) + v(UP_P38) + v(UP_P39) + v(UP_P40) +
+ v(UP_P41) + v(UP_P42) + v(UP_P43) + v(UP_P44) + v(UP_P45) + v(UP_P46) +
+ v(UP_P47) + v(UP_P48) + v(UP_P49) + v(UP_P50) + v(UP_P51) + v(UP_P52) +
+ v(UP_P53) + v(UP_P54) + v(UP_P55) + v(UP_P56) + v(UP_P57) + v(UP_P58) +
+ v(UP_P59) + v(UP_P60) + v(UP_P61) + v(UP_P62) + v(UP_P63)) / {vdd}
bup_n NN 0 V = (v(UP_N0) + v(UP_N1) + v(UP_N2) + v(UP_N3) + v(UP_N4) +
+ v(UP_N5) + v(UP_N6) + v(UP_N7) + v(UP_N8) + v(UP_N9) + v(UP_N10) +
+ v(UP_N11) + v(UP_N12) + v(UP_N13) + v(UP_N14) + v(UP_N15) + v(UP_N16) +
+ v(UP_N17) + v(UP_N18) + v(UP_N19) + v(UP_N20) + v(UP_N21) + v(UP_N22) +
+ v(UP_N23) + v(UP_N24) + v(UP_N25) + v(UP_N26) + v(UP_N27) + v(UP_N28) +
+ v(UP_N29) + v(UP_N30) + v(UP_N31) + v(UP_N32) + v(UP_N33) + v(UP_N34) +
+ v(UP_N35) + v(UP_N36) + v(UP_N37) + v(UP_N38) + v(UP_N39) + v(UP_N40) +
+ v(UP_N41) + v(UP_N42) + v(UP_N43) + v(UP_N44) + v(UP_N45) + v(UP_N46) +
+ v(UP_N47) + v(UP_N48) + v(UP_N49) + v(UP_N50) + v(UP_N51) + v(UP_N52) +
+ v(UP_N53) + v(UP_N54) + v(UP_N55) + v(UP_N56) + v(UP_N57) + v(UP_N58) +
+ v(UP_N59) + v(UP_N60) + v(UP_N61) + v(UP_N62) + v(UP_N63)) / {vdd}
btap LP 0 V = (1*v(TAP1) + 2*v(TAP2) + 3*v(TAP3) + 4*v(TAP4) + 5*v(TAP5) +
+ 6*v(TAP6) + 7*v(TAP7) + 8*v(TAP8) + 9*v(TAP9) + 10*v(TAP10) + 11*v(TAP11) +
+ 12*v(TAP12) + 13*v(TAP13) + 14*v(TAP14) + 15*v(TAP15)) / {vdd}
bdac DAC 0 V = 16 * (v(NP) - v(NN)) + 2 * v(LP) - 16
bcmp CMP 0 V = {vdd} * u(v(VIN) - v(DAC))

.include design/sar_logic.spice
.include benches/host/conversion_host.spice

xlogic CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3
+ ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2
+ ORD_WDATA1 ORD_WDATA0 CMP SAMPLE TOP CMPCLK UP_P63 UP_P62 UP_P61 UP_P60
+ UP_P59 UP_P58 UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49
+ UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41 UP_P40 UP_P39 UP_P38
+ UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29 UP_P28 UP_P27
+ UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16
+ UP_P15 UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5
+ UP_P4 UP_P3 UP_P2 UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58
+ UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48 UP_N47
+ UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36
+ UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25
+ UP_N24 UP_N23 UP_N22 UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14
+ UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2
+ UP_N1 UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5
+ TAP4 TAP3 TAP2 TAP1 TAP0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+ DOUT1 DOUT0 DVALID ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1
+ ORD_RDATA0 ORD_OK VDD 0
+ sar_logic

xhost RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3
+ ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2
+ ORD_WDATA1 ORD_WDATA0 ERR CLK TOP DVALID ORD_OK ORD_RDATA5 ORD_RDATA4
+ ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 UP_P63 UP_P62 UP_P61 UP_P60 UP_P59 UP_P58
+ UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49 UP_P48 UP_P47
+ UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41 UP_P40 UP_P39 UP_P38 UP_P37 UP_P36
+ UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29 UP_P28 UP_P27 UP_P26 UP_P25
+ UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16 UP_P15 UP_P14
+ UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2
+ UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58 UP_N57 UP_N56 UP_N55
+ UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48 UP_N47 UP_N46 UP_N45 UP_N44
+ UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36 UP_N35 UP_N34 UP_N33
+ UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24 UP_N23 UP_N22
+ UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13 UP_N12 UP_N11
+ UP_N10 UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1 UP_N0 VDD 0
+ conversion_host

.control
set num_threads=1
tran 2n 63000n
meas tran err_max max v(ERR)
meas tran top_fall when v(TOP)=0.9 fall=1
meas tran dvalid_rise when v(DVALID)=0.9 rise=1
.endc

.end
