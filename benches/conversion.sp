sortdac conversion of eight DC inputs

* supply and reference
vsupply supply 0 {vdd}
rsupply supply AVDD 1
csupply AVDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* code centres, (code - 511.5) LSB differential
.param lsb={3/1024}
.param code0=31 code1=170 code2=341 code3=500 code4=523 code5=683 code6=854 code7=992
.param vd0={(code0-511.5)*lsb} vd1={(code1-511.5)*lsb} vd2={(code2-511.5)*lsb} vd3={(code3-511.5)*lsb} vd4={(code4-511.5)*lsb} vd5={(code5-511.5)*lsb} vd6={(code6-511.5)*lsb} vd7={(code7-511.5)*lsb}

* one DC level a frame, stepped during the previous frame's conversion
vinp inp_source 0 pwl(0 {0.75+0.5*vd0}
+ 43600n {0.75+0.5*vd0} 43800n {0.75+0.5*vd1}
+ 48600n {0.75+0.5*vd1} 48800n {0.75+0.5*vd2}
+ 53600n {0.75+0.5*vd2} 53800n {0.75+0.5*vd3}
+ 58600n {0.75+0.5*vd3} 58800n {0.75+0.5*vd4}
+ 63600n {0.75+0.5*vd4} 63800n {0.75+0.5*vd5}
+ 68600n {0.75+0.5*vd5} 68800n {0.75+0.5*vd6}
+ 73600n {0.75+0.5*vd6} 73800n {0.75+0.5*vd7}
+ )
rinp inp_source VINP 1k
vinn inn_source 0 pwl(0 {0.75-0.5*vd0}
+ 43600n {0.75-0.5*vd0} 43800n {0.75-0.5*vd1}
+ 48600n {0.75-0.5*vd1} 48800n {0.75-0.5*vd2}
+ 53600n {0.75-0.5*vd2} 53800n {0.75-0.5*vd3}
+ 58600n {0.75-0.5*vd3} 58800n {0.75-0.5*vd4}
+ 63600n {0.75-0.5*vd4} 63800n {0.75-0.5*vd5}
+ 68600n {0.75-0.5*vd5} 68800n {0.75-0.5*vd6}
+ 73600n {0.75-0.5*vd6} 73800n {0.75-0.5*vd7}
+ )
rinn inn_source VINN 1k

* 3.2 MHz clock, rising edge n at 156.25 ns + (n - 1) 312.5 ns
vclock CLK 0 pulse(0 {vdd} 156.15n 200p 200p 156.05n 312.5n)

* host: reset, order write and read-back, EN at edge 134, ROT_MODE 2 from the second frame
.include benches/host/conversion_host.spice
xhost RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3 ORD_ADDR2 ORD_ADDR1
+ ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 ERR CLK TOP DVALID
+ ORD_OK ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 DOUT9 DOUT8 DOUT7 DOUT6
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 UP_P63 UP_P62 UP_P61 UP_P60 UP_P59 UP_P58 UP_P57 UP_P56 UP_P55
+ UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41
+ UP_P40 UP_P39 UP_P38 UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29 UP_P28 UP_P27
+ UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16 UP_P15 UP_P14 UP_P13
+ UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0 UP_N63 UP_N62
+ UP_N61 UP_N60 UP_N59 UP_N58 UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48
+ UP_N47 UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36 UP_N35 UP_N34
+ UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24 UP_N23 UP_N22 UP_N21 UP_N20
+ UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8 UP_N7 UP_N6
+ UP_N5 UP_N4 UP_N3 UP_N2 UP_N1 UP_N0 AVDD 0 conversion_host

* conversion frames only
vmeas MEAS 0 0

* converter: the logic and the analog core of sortdac, split so that the host sees UP_P and UP_N
.include design/sar_logic.spice
.include design/comparator.spice
.include design/sortdac.spice
xlogic CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3 ORD_ADDR2 ORD_ADDR1
+ ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 MEAS CMP SAMPLE TOP
+ CMPCLK UP_P63 UP_P62 UP_P61 UP_P60 UP_P59 UP_P58 UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51
+ UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43 UP_P42 UP_P41 UP_P40 UP_P39 UP_P38 UP_P37
+ UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29 UP_P28 UP_P27 UP_P26 UP_P25 UP_P24 UP_P23
+ UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16 UP_P15 UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9
+ UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58
+ UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50 UP_N49 UP_N48 UP_N47 UP_N46 UP_N45 UP_N44
+ UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36 UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30
+ UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24 UP_N23 UP_N22 UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16
+ UP_N15 UP_N14 UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1
+ UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3
+ DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK AVDD 0 sar_logic
xanalog VINP VINN VREFP 0 SAMPLE TOP CMPCLK EN UP_P63 UP_P62 UP_P61 UP_P60 UP_P59 UP_P58 UP_P57
+ UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43
+ UP_P42 UP_P41 UP_P40 UP_P39 UP_P38 UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29
+ UP_P28 UP_P27 UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16 UP_P15
+ UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58 UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50
+ UP_N49 UP_N48 UP_N47 UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36
+ UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24 UP_N23 UP_N22
+ UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8
+ UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1 UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7
+ TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3 DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0 CMP AVDD 0
+ sortdac_analog

.option klu
.control
save v(ERR) v(AVDD) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9)
tran 20n 82.5u

* void the run when the host saw a wrong read-back or UP pattern
meas tran host_error max v(ERR)
if host_error > 0.5
  echo "Error: the host found an order read-back or UP pattern mismatch"
else

* read DOUT once a frame, 280 ns after it updates
let half = 0.5 * v(AVDD)
let code = 512 * (v(DOUT9) gt half) + 256 * (v(DOUT8) gt half) + 128 * (v(DOUT7) gt half) + 64 * (v(DOUT6) gt half) + 32 * (v(DOUT5) gt half) + 16 * (v(DOUT4) gt half) + 8 * (v(DOUT3) gt half) + 4 * (v(DOUT2) gt half) + 2 * (v(DOUT1) gt half) + 1 * (v(DOUT0) gt half)
let errors = vector(8)
meas tran code0 find code at=47000n
let errors[0] = abs(code0 - 31)
echo "code_31 = $&code0"
meas tran code1 find code at=52000n
let errors[1] = abs(code1 - 170)
echo "code_170 = $&code1"
meas tran code2 find code at=57000n
let errors[2] = abs(code2 - 341)
echo "code_341 = $&code2"
meas tran code3 find code at=62000n
let errors[3] = abs(code3 - 500)
echo "code_500 = $&code3"
meas tran code4 find code at=67000n
let errors[4] = abs(code4 - 523)
echo "code_523 = $&code4"
meas tran code5 find code at=72000n
let errors[5] = abs(code5 - 683)
echo "code_683 = $&code5"
meas tran code6 find code at=77000n
let errors[6] = abs(code6 - 854)
echo "code_854 = $&code6"
meas tran code7 find code at=82000n
let errors[7] = abs(code7 - 992)
echo "code_992 = $&code7"
let error_lsb = floor(vecmax(errors) + 0.5)
echo "error_lsb = $&error_lsb"
end
.endc
.end
