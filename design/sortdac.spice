* sortdac converter top, written by tools/sortdac_netlist.py

* The supply net is AVDD because ngspice replaces a node named like the global
* parameter vdd by {vdd} on any card of more than about 100 nodes.

.subckt sortdac_analog VINP VINN VREFP VREFN SAMPLE TOP CMPCLK EN UP_P63 UP_P62 UP_P61 UP_P60 UP_P59
+ UP_P58 UP_P57 UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45
+ UP_P44 UP_P43 UP_P42 UP_P41 UP_P40 UP_P39 UP_P38 UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31
+ UP_P30 UP_P29 UP_P28 UP_P27 UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17
+ UP_P16 UP_P15 UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2
+ UP_P1 UP_P0 UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58 UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52
+ UP_N51 UP_N50 UP_N49 UP_N48 UP_N47 UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38
+ UP_N37 UP_N36 UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24
+ UP_N23 UP_N22 UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13 UP_N12 UP_N11 UP_N10
+ UP_N9 UP_N8 UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1 UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10
+ TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3 DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0 CMP
+ AVDD VSS

* comparator, TOPN on the positive input so that CMP high keeps the bit
xcmp TOPN TOPP CMPCLK EN CMP AVDD VSS comparator

* input switches
xbootp VINP BUSP SAMPLE BOOTP AVDD VSS bootstrap_switch
xbootn VINN BUSN SAMPLE BOOTN AVDD VSS bootstrap_switch

* wire estimates, BUS and BOOT along 64 drivers a side
cwbusp BUSP VSS 30f
cwbootp BOOTP VSS 30f
cwbusn BUSN VSS 30f
cwbootn BOOTN VSS 30f

* top-plate switches
xtopp TOPP VCM TOP AVDD VSS top_switch
xtopn TOPN VCM TOP AVDD VSS top_switch

* unit drivers, P side
xdrvp0 BUSP BOOTP VREFP VREFN SAMPLE UP_P0 BOTP0 AVDD VSS unit_driver
xdrvp1 BUSP BOOTP VREFP VREFN SAMPLE UP_P1 BOTP1 AVDD VSS unit_driver
xdrvp2 BUSP BOOTP VREFP VREFN SAMPLE UP_P2 BOTP2 AVDD VSS unit_driver
xdrvp3 BUSP BOOTP VREFP VREFN SAMPLE UP_P3 BOTP3 AVDD VSS unit_driver
xdrvp4 BUSP BOOTP VREFP VREFN SAMPLE UP_P4 BOTP4 AVDD VSS unit_driver
xdrvp5 BUSP BOOTP VREFP VREFN SAMPLE UP_P5 BOTP5 AVDD VSS unit_driver
xdrvp6 BUSP BOOTP VREFP VREFN SAMPLE UP_P6 BOTP6 AVDD VSS unit_driver
xdrvp7 BUSP BOOTP VREFP VREFN SAMPLE UP_P7 BOTP7 AVDD VSS unit_driver
xdrvp8 BUSP BOOTP VREFP VREFN SAMPLE UP_P8 BOTP8 AVDD VSS unit_driver
xdrvp9 BUSP BOOTP VREFP VREFN SAMPLE UP_P9 BOTP9 AVDD VSS unit_driver
xdrvp10 BUSP BOOTP VREFP VREFN SAMPLE UP_P10 BOTP10 AVDD VSS unit_driver
xdrvp11 BUSP BOOTP VREFP VREFN SAMPLE UP_P11 BOTP11 AVDD VSS unit_driver
xdrvp12 BUSP BOOTP VREFP VREFN SAMPLE UP_P12 BOTP12 AVDD VSS unit_driver
xdrvp13 BUSP BOOTP VREFP VREFN SAMPLE UP_P13 BOTP13 AVDD VSS unit_driver
xdrvp14 BUSP BOOTP VREFP VREFN SAMPLE UP_P14 BOTP14 AVDD VSS unit_driver
xdrvp15 BUSP BOOTP VREFP VREFN SAMPLE UP_P15 BOTP15 AVDD VSS unit_driver
xdrvp16 BUSP BOOTP VREFP VREFN SAMPLE UP_P16 BOTP16 AVDD VSS unit_driver
xdrvp17 BUSP BOOTP VREFP VREFN SAMPLE UP_P17 BOTP17 AVDD VSS unit_driver
xdrvp18 BUSP BOOTP VREFP VREFN SAMPLE UP_P18 BOTP18 AVDD VSS unit_driver
xdrvp19 BUSP BOOTP VREFP VREFN SAMPLE UP_P19 BOTP19 AVDD VSS unit_driver
xdrvp20 BUSP BOOTP VREFP VREFN SAMPLE UP_P20 BOTP20 AVDD VSS unit_driver
xdrvp21 BUSP BOOTP VREFP VREFN SAMPLE UP_P21 BOTP21 AVDD VSS unit_driver
xdrvp22 BUSP BOOTP VREFP VREFN SAMPLE UP_P22 BOTP22 AVDD VSS unit_driver
xdrvp23 BUSP BOOTP VREFP VREFN SAMPLE UP_P23 BOTP23 AVDD VSS unit_driver
xdrvp24 BUSP BOOTP VREFP VREFN SAMPLE UP_P24 BOTP24 AVDD VSS unit_driver
xdrvp25 BUSP BOOTP VREFP VREFN SAMPLE UP_P25 BOTP25 AVDD VSS unit_driver
xdrvp26 BUSP BOOTP VREFP VREFN SAMPLE UP_P26 BOTP26 AVDD VSS unit_driver
xdrvp27 BUSP BOOTP VREFP VREFN SAMPLE UP_P27 BOTP27 AVDD VSS unit_driver
xdrvp28 BUSP BOOTP VREFP VREFN SAMPLE UP_P28 BOTP28 AVDD VSS unit_driver
xdrvp29 BUSP BOOTP VREFP VREFN SAMPLE UP_P29 BOTP29 AVDD VSS unit_driver
xdrvp30 BUSP BOOTP VREFP VREFN SAMPLE UP_P30 BOTP30 AVDD VSS unit_driver
xdrvp31 BUSP BOOTP VREFP VREFN SAMPLE UP_P31 BOTP31 AVDD VSS unit_driver
xdrvp32 BUSP BOOTP VREFP VREFN SAMPLE UP_P32 BOTP32 AVDD VSS unit_driver
xdrvp33 BUSP BOOTP VREFP VREFN SAMPLE UP_P33 BOTP33 AVDD VSS unit_driver
xdrvp34 BUSP BOOTP VREFP VREFN SAMPLE UP_P34 BOTP34 AVDD VSS unit_driver
xdrvp35 BUSP BOOTP VREFP VREFN SAMPLE UP_P35 BOTP35 AVDD VSS unit_driver
xdrvp36 BUSP BOOTP VREFP VREFN SAMPLE UP_P36 BOTP36 AVDD VSS unit_driver
xdrvp37 BUSP BOOTP VREFP VREFN SAMPLE UP_P37 BOTP37 AVDD VSS unit_driver
xdrvp38 BUSP BOOTP VREFP VREFN SAMPLE UP_P38 BOTP38 AVDD VSS unit_driver
xdrvp39 BUSP BOOTP VREFP VREFN SAMPLE UP_P39 BOTP39 AVDD VSS unit_driver
xdrvp40 BUSP BOOTP VREFP VREFN SAMPLE UP_P40 BOTP40 AVDD VSS unit_driver
xdrvp41 BUSP BOOTP VREFP VREFN SAMPLE UP_P41 BOTP41 AVDD VSS unit_driver
xdrvp42 BUSP BOOTP VREFP VREFN SAMPLE UP_P42 BOTP42 AVDD VSS unit_driver
xdrvp43 BUSP BOOTP VREFP VREFN SAMPLE UP_P43 BOTP43 AVDD VSS unit_driver
xdrvp44 BUSP BOOTP VREFP VREFN SAMPLE UP_P44 BOTP44 AVDD VSS unit_driver
xdrvp45 BUSP BOOTP VREFP VREFN SAMPLE UP_P45 BOTP45 AVDD VSS unit_driver
xdrvp46 BUSP BOOTP VREFP VREFN SAMPLE UP_P46 BOTP46 AVDD VSS unit_driver
xdrvp47 BUSP BOOTP VREFP VREFN SAMPLE UP_P47 BOTP47 AVDD VSS unit_driver
xdrvp48 BUSP BOOTP VREFP VREFN SAMPLE UP_P48 BOTP48 AVDD VSS unit_driver
xdrvp49 BUSP BOOTP VREFP VREFN SAMPLE UP_P49 BOTP49 AVDD VSS unit_driver
xdrvp50 BUSP BOOTP VREFP VREFN SAMPLE UP_P50 BOTP50 AVDD VSS unit_driver
xdrvp51 BUSP BOOTP VREFP VREFN SAMPLE UP_P51 BOTP51 AVDD VSS unit_driver
xdrvp52 BUSP BOOTP VREFP VREFN SAMPLE UP_P52 BOTP52 AVDD VSS unit_driver
xdrvp53 BUSP BOOTP VREFP VREFN SAMPLE UP_P53 BOTP53 AVDD VSS unit_driver
xdrvp54 BUSP BOOTP VREFP VREFN SAMPLE UP_P54 BOTP54 AVDD VSS unit_driver
xdrvp55 BUSP BOOTP VREFP VREFN SAMPLE UP_P55 BOTP55 AVDD VSS unit_driver
xdrvp56 BUSP BOOTP VREFP VREFN SAMPLE UP_P56 BOTP56 AVDD VSS unit_driver
xdrvp57 BUSP BOOTP VREFP VREFN SAMPLE UP_P57 BOTP57 AVDD VSS unit_driver
xdrvp58 BUSP BOOTP VREFP VREFN SAMPLE UP_P58 BOTP58 AVDD VSS unit_driver
xdrvp59 BUSP BOOTP VREFP VREFN SAMPLE UP_P59 BOTP59 AVDD VSS unit_driver
xdrvp60 BUSP BOOTP VREFP VREFN SAMPLE UP_P60 BOTP60 AVDD VSS unit_driver
xdrvp61 BUSP BOOTP VREFP VREFN SAMPLE UP_P61 BOTP61 AVDD VSS unit_driver
xdrvp62 BUSP BOOTP VREFP VREFN SAMPLE UP_P62 BOTP62 AVDD VSS unit_driver
xdrvp63 BUSP BOOTP VREFP VREFN SAMPLE UP_P63 BOTP63 AVDD VSS unit_driver

* unit drivers, N side
xdrvn0 BUSN BOOTN VREFP VREFN SAMPLE UP_N0 BOTN0 AVDD VSS unit_driver
xdrvn1 BUSN BOOTN VREFP VREFN SAMPLE UP_N1 BOTN1 AVDD VSS unit_driver
xdrvn2 BUSN BOOTN VREFP VREFN SAMPLE UP_N2 BOTN2 AVDD VSS unit_driver
xdrvn3 BUSN BOOTN VREFP VREFN SAMPLE UP_N3 BOTN3 AVDD VSS unit_driver
xdrvn4 BUSN BOOTN VREFP VREFN SAMPLE UP_N4 BOTN4 AVDD VSS unit_driver
xdrvn5 BUSN BOOTN VREFP VREFN SAMPLE UP_N5 BOTN5 AVDD VSS unit_driver
xdrvn6 BUSN BOOTN VREFP VREFN SAMPLE UP_N6 BOTN6 AVDD VSS unit_driver
xdrvn7 BUSN BOOTN VREFP VREFN SAMPLE UP_N7 BOTN7 AVDD VSS unit_driver
xdrvn8 BUSN BOOTN VREFP VREFN SAMPLE UP_N8 BOTN8 AVDD VSS unit_driver
xdrvn9 BUSN BOOTN VREFP VREFN SAMPLE UP_N9 BOTN9 AVDD VSS unit_driver
xdrvn10 BUSN BOOTN VREFP VREFN SAMPLE UP_N10 BOTN10 AVDD VSS unit_driver
xdrvn11 BUSN BOOTN VREFP VREFN SAMPLE UP_N11 BOTN11 AVDD VSS unit_driver
xdrvn12 BUSN BOOTN VREFP VREFN SAMPLE UP_N12 BOTN12 AVDD VSS unit_driver
xdrvn13 BUSN BOOTN VREFP VREFN SAMPLE UP_N13 BOTN13 AVDD VSS unit_driver
xdrvn14 BUSN BOOTN VREFP VREFN SAMPLE UP_N14 BOTN14 AVDD VSS unit_driver
xdrvn15 BUSN BOOTN VREFP VREFN SAMPLE UP_N15 BOTN15 AVDD VSS unit_driver
xdrvn16 BUSN BOOTN VREFP VREFN SAMPLE UP_N16 BOTN16 AVDD VSS unit_driver
xdrvn17 BUSN BOOTN VREFP VREFN SAMPLE UP_N17 BOTN17 AVDD VSS unit_driver
xdrvn18 BUSN BOOTN VREFP VREFN SAMPLE UP_N18 BOTN18 AVDD VSS unit_driver
xdrvn19 BUSN BOOTN VREFP VREFN SAMPLE UP_N19 BOTN19 AVDD VSS unit_driver
xdrvn20 BUSN BOOTN VREFP VREFN SAMPLE UP_N20 BOTN20 AVDD VSS unit_driver
xdrvn21 BUSN BOOTN VREFP VREFN SAMPLE UP_N21 BOTN21 AVDD VSS unit_driver
xdrvn22 BUSN BOOTN VREFP VREFN SAMPLE UP_N22 BOTN22 AVDD VSS unit_driver
xdrvn23 BUSN BOOTN VREFP VREFN SAMPLE UP_N23 BOTN23 AVDD VSS unit_driver
xdrvn24 BUSN BOOTN VREFP VREFN SAMPLE UP_N24 BOTN24 AVDD VSS unit_driver
xdrvn25 BUSN BOOTN VREFP VREFN SAMPLE UP_N25 BOTN25 AVDD VSS unit_driver
xdrvn26 BUSN BOOTN VREFP VREFN SAMPLE UP_N26 BOTN26 AVDD VSS unit_driver
xdrvn27 BUSN BOOTN VREFP VREFN SAMPLE UP_N27 BOTN27 AVDD VSS unit_driver
xdrvn28 BUSN BOOTN VREFP VREFN SAMPLE UP_N28 BOTN28 AVDD VSS unit_driver
xdrvn29 BUSN BOOTN VREFP VREFN SAMPLE UP_N29 BOTN29 AVDD VSS unit_driver
xdrvn30 BUSN BOOTN VREFP VREFN SAMPLE UP_N30 BOTN30 AVDD VSS unit_driver
xdrvn31 BUSN BOOTN VREFP VREFN SAMPLE UP_N31 BOTN31 AVDD VSS unit_driver
xdrvn32 BUSN BOOTN VREFP VREFN SAMPLE UP_N32 BOTN32 AVDD VSS unit_driver
xdrvn33 BUSN BOOTN VREFP VREFN SAMPLE UP_N33 BOTN33 AVDD VSS unit_driver
xdrvn34 BUSN BOOTN VREFP VREFN SAMPLE UP_N34 BOTN34 AVDD VSS unit_driver
xdrvn35 BUSN BOOTN VREFP VREFN SAMPLE UP_N35 BOTN35 AVDD VSS unit_driver
xdrvn36 BUSN BOOTN VREFP VREFN SAMPLE UP_N36 BOTN36 AVDD VSS unit_driver
xdrvn37 BUSN BOOTN VREFP VREFN SAMPLE UP_N37 BOTN37 AVDD VSS unit_driver
xdrvn38 BUSN BOOTN VREFP VREFN SAMPLE UP_N38 BOTN38 AVDD VSS unit_driver
xdrvn39 BUSN BOOTN VREFP VREFN SAMPLE UP_N39 BOTN39 AVDD VSS unit_driver
xdrvn40 BUSN BOOTN VREFP VREFN SAMPLE UP_N40 BOTN40 AVDD VSS unit_driver
xdrvn41 BUSN BOOTN VREFP VREFN SAMPLE UP_N41 BOTN41 AVDD VSS unit_driver
xdrvn42 BUSN BOOTN VREFP VREFN SAMPLE UP_N42 BOTN42 AVDD VSS unit_driver
xdrvn43 BUSN BOOTN VREFP VREFN SAMPLE UP_N43 BOTN43 AVDD VSS unit_driver
xdrvn44 BUSN BOOTN VREFP VREFN SAMPLE UP_N44 BOTN44 AVDD VSS unit_driver
xdrvn45 BUSN BOOTN VREFP VREFN SAMPLE UP_N45 BOTN45 AVDD VSS unit_driver
xdrvn46 BUSN BOOTN VREFP VREFN SAMPLE UP_N46 BOTN46 AVDD VSS unit_driver
xdrvn47 BUSN BOOTN VREFP VREFN SAMPLE UP_N47 BOTN47 AVDD VSS unit_driver
xdrvn48 BUSN BOOTN VREFP VREFN SAMPLE UP_N48 BOTN48 AVDD VSS unit_driver
xdrvn49 BUSN BOOTN VREFP VREFN SAMPLE UP_N49 BOTN49 AVDD VSS unit_driver
xdrvn50 BUSN BOOTN VREFP VREFN SAMPLE UP_N50 BOTN50 AVDD VSS unit_driver
xdrvn51 BUSN BOOTN VREFP VREFN SAMPLE UP_N51 BOTN51 AVDD VSS unit_driver
xdrvn52 BUSN BOOTN VREFP VREFN SAMPLE UP_N52 BOTN52 AVDD VSS unit_driver
xdrvn53 BUSN BOOTN VREFP VREFN SAMPLE UP_N53 BOTN53 AVDD VSS unit_driver
xdrvn54 BUSN BOOTN VREFP VREFN SAMPLE UP_N54 BOTN54 AVDD VSS unit_driver
xdrvn55 BUSN BOOTN VREFP VREFN SAMPLE UP_N55 BOTN55 AVDD VSS unit_driver
xdrvn56 BUSN BOOTN VREFP VREFN SAMPLE UP_N56 BOTN56 AVDD VSS unit_driver
xdrvn57 BUSN BOOTN VREFP VREFN SAMPLE UP_N57 BOTN57 AVDD VSS unit_driver
xdrvn58 BUSN BOOTN VREFP VREFN SAMPLE UP_N58 BOTN58 AVDD VSS unit_driver
xdrvn59 BUSN BOOTN VREFP VREFN SAMPLE UP_N59 BOTN59 AVDD VSS unit_driver
xdrvn60 BUSN BOOTN VREFP VREFN SAMPLE UP_N60 BOTN60 AVDD VSS unit_driver
xdrvn61 BUSN BOOTN VREFP VREFN SAMPLE UP_N61 BOTN61 AVDD VSS unit_driver
xdrvn62 BUSN BOOTN VREFP VREFN SAMPLE UP_N62 BOTN62 AVDD VSS unit_driver
xdrvn63 BUSN BOOTN VREFP VREFN SAMPLE UP_N63 BOTN63 AVDD VSS unit_driver

* capacitor arrays
xdacp TOPP BOTP63 BOTP62 BOTP61 BOTP60 BOTP59 BOTP58 BOTP57 BOTP56 BOTP55 BOTP54 BOTP53 BOTP52
+ BOTP51 BOTP50 BOTP49 BOTP48 BOTP47 BOTP46 BOTP45 BOTP44 BOTP43 BOTP42 BOTP41 BOTP40 BOTP39 BOTP38
+ BOTP37 BOTP36 BOTP35 BOTP34 BOTP33 BOTP32 BOTP31 BOTP30 BOTP29 BOTP28 BOTP27 BOTP26 BOTP25 BOTP24
+ BOTP23 BOTP22 BOTP21 BOTP20 BOTP19 BOTP18 BOTP17 BOTP16 BOTP15 BOTP14 BOTP13 BOTP12 BOTP11 BOTP10
+ BOTP9 BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BLP VSS cdac_array
xdacn TOPN BOTN63 BOTN62 BOTN61 BOTN60 BOTN59 BOTN58 BOTN57 BOTN56 BOTN55 BOTN54 BOTN53 BOTN52
+ BOTN51 BOTN50 BOTN49 BOTN48 BOTN47 BOTN46 BOTN45 BOTN44 BOTN43 BOTN42 BOTN41 BOTN40 BOTN39 BOTN38
+ BOTN37 BOTN36 BOTN35 BOTN34 BOTN33 BOTN32 BOTN31 BOTN30 BOTN29 BOTN28 BOTN27 BOTN26 BOTN25 BOTN24
+ BOTN23 BOTN22 BOTN21 BOTN20 BOTN19 BOTN18 BOTN17 BOTN16 BOTN15 BOTN14 BOTN13 BOTN12 BOTN11 BOTN10
+ BOTN9 BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 BLN VSS cdac_array

* reference string
xstring VREFP VREFN T15 T14 T13 T12 T11 T10 T9 VCM T7 T6 T5 T4 T3 T2 T1 VSS rstring

* reference decoupling
xdecap VREFP VREFN VSS ref_decap

* LSB tap muxes
xmuxp T15 T14 T13 T12 T11 T10 T9 VCM T7 T6 T5 T4 T3 T2 T1 VREFN TAP15 TAP14 TAP13 TAP12 TAP11 TAP10
+ TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 BLP AVDD VSS tap_mux
xmuxn T1 T2 T3 T4 T5 T6 T7 VCM T9 T10 T11 T12 T13 T14 T15 VREFP TAP15 TAP14 TAP13 TAP12 TAP11 TAP10
+ TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 BLN AVDD VSS tap_mux

* top-plate dither
xditherp TOPP VCM T9 T10 T11 DTH_S0 DTH_S1 DTH_S2 DTH_S3 DTH_M0 DTH_M1 AVDD VSS dither
xdithern TOPN VCM T9 T10 T11 AVDD VSS VSS VSS AVDD VSS AVDD VSS dither

.ends sortdac_analog

.subckt sortdac VINP VINN VREFP VREFN CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4
+ ORD_ADDR3 ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2 ORD_WDATA1
+ ORD_WDATA0 MEAS DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID ORD_RDATA5
+ ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK AVDD VSS

* SAR logic through d_cosim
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
+ DVALID ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK AVDD VSS sar_logic

* analog core
xanalog VINP VINN VREFP VREFN SAMPLE TOP CMPCLK EN UP_P63 UP_P62 UP_P61 UP_P60 UP_P59 UP_P58 UP_P57
+ UP_P56 UP_P55 UP_P54 UP_P53 UP_P52 UP_P51 UP_P50 UP_P49 UP_P48 UP_P47 UP_P46 UP_P45 UP_P44 UP_P43
+ UP_P42 UP_P41 UP_P40 UP_P39 UP_P38 UP_P37 UP_P36 UP_P35 UP_P34 UP_P33 UP_P32 UP_P31 UP_P30 UP_P29
+ UP_P28 UP_P27 UP_P26 UP_P25 UP_P24 UP_P23 UP_P22 UP_P21 UP_P20 UP_P19 UP_P18 UP_P17 UP_P16 UP_P15
+ UP_P14 UP_P13 UP_P12 UP_P11 UP_P10 UP_P9 UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ UP_N63 UP_N62 UP_N61 UP_N60 UP_N59 UP_N58 UP_N57 UP_N56 UP_N55 UP_N54 UP_N53 UP_N52 UP_N51 UP_N50
+ UP_N49 UP_N48 UP_N47 UP_N46 UP_N45 UP_N44 UP_N43 UP_N42 UP_N41 UP_N40 UP_N39 UP_N38 UP_N37 UP_N36
+ UP_N35 UP_N34 UP_N33 UP_N32 UP_N31 UP_N30 UP_N29 UP_N28 UP_N27 UP_N26 UP_N25 UP_N24 UP_N23 UP_N22
+ UP_N21 UP_N20 UP_N19 UP_N18 UP_N17 UP_N16 UP_N15 UP_N14 UP_N13 UP_N12 UP_N11 UP_N10 UP_N9 UP_N8
+ UP_N7 UP_N6 UP_N5 UP_N4 UP_N3 UP_N2 UP_N1 UP_N0 TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7
+ TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 DTH_S3 DTH_S2 DTH_S1 DTH_S0 DTH_M1 DTH_M0 CMP AVDD VSS
+ sortdac_analog

.ends sortdac
