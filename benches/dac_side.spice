* DAC side with its unit drivers

.subckt dac_side BUS BOOT VREFP VREFN SAMPLE
+ UP63 UP62 UP61 UP60 UP59 UP58 UP57 UP56 UP55 UP54 UP53 UP52 UP51 UP50 UP49 UP48
+ UP47 UP46 UP45 UP44 UP43 UP42 UP41 UP40 UP39 UP38 UP37 UP36 UP35 UP34 UP33 UP32
+ UP31 UP30 UP29 UP28 UP27 UP26 UP25 UP24 UP23 UP22 UP21 UP20 UP19 UP18 UP17 UP16
+ UP15 UP14 UP13 UP12 UP11 UP10 UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ TOP BL VDD VSS

* wire estimates, BUS and BOOT along the 64 drivers
cwbus BUS VSS 30f
cwboot BOOT VSS 30f

xdrv0 BUS BOOT VREFP VREFN SAMPLE UP0 bot0 VDD VSS unit_driver
xdrv1 BUS BOOT VREFP VREFN SAMPLE UP1 bot1 VDD VSS unit_driver
xdrv2 BUS BOOT VREFP VREFN SAMPLE UP2 bot2 VDD VSS unit_driver
xdrv3 BUS BOOT VREFP VREFN SAMPLE UP3 bot3 VDD VSS unit_driver
xdrv4 BUS BOOT VREFP VREFN SAMPLE UP4 bot4 VDD VSS unit_driver
xdrv5 BUS BOOT VREFP VREFN SAMPLE UP5 bot5 VDD VSS unit_driver
xdrv6 BUS BOOT VREFP VREFN SAMPLE UP6 bot6 VDD VSS unit_driver
xdrv7 BUS BOOT VREFP VREFN SAMPLE UP7 bot7 VDD VSS unit_driver
xdrv8 BUS BOOT VREFP VREFN SAMPLE UP8 bot8 VDD VSS unit_driver
xdrv9 BUS BOOT VREFP VREFN SAMPLE UP9 bot9 VDD VSS unit_driver
xdrv10 BUS BOOT VREFP VREFN SAMPLE UP10 bot10 VDD VSS unit_driver
xdrv11 BUS BOOT VREFP VREFN SAMPLE UP11 bot11 VDD VSS unit_driver
xdrv12 BUS BOOT VREFP VREFN SAMPLE UP12 bot12 VDD VSS unit_driver
xdrv13 BUS BOOT VREFP VREFN SAMPLE UP13 bot13 VDD VSS unit_driver
xdrv14 BUS BOOT VREFP VREFN SAMPLE UP14 bot14 VDD VSS unit_driver
xdrv15 BUS BOOT VREFP VREFN SAMPLE UP15 bot15 VDD VSS unit_driver
xdrv16 BUS BOOT VREFP VREFN SAMPLE UP16 bot16 VDD VSS unit_driver
xdrv17 BUS BOOT VREFP VREFN SAMPLE UP17 bot17 VDD VSS unit_driver
xdrv18 BUS BOOT VREFP VREFN SAMPLE UP18 bot18 VDD VSS unit_driver
xdrv19 BUS BOOT VREFP VREFN SAMPLE UP19 bot19 VDD VSS unit_driver
xdrv20 BUS BOOT VREFP VREFN SAMPLE UP20 bot20 VDD VSS unit_driver
xdrv21 BUS BOOT VREFP VREFN SAMPLE UP21 bot21 VDD VSS unit_driver
xdrv22 BUS BOOT VREFP VREFN SAMPLE UP22 bot22 VDD VSS unit_driver
xdrv23 BUS BOOT VREFP VREFN SAMPLE UP23 bot23 VDD VSS unit_driver
xdrv24 BUS BOOT VREFP VREFN SAMPLE UP24 bot24 VDD VSS unit_driver
xdrv25 BUS BOOT VREFP VREFN SAMPLE UP25 bot25 VDD VSS unit_driver
xdrv26 BUS BOOT VREFP VREFN SAMPLE UP26 bot26 VDD VSS unit_driver
xdrv27 BUS BOOT VREFP VREFN SAMPLE UP27 bot27 VDD VSS unit_driver
xdrv28 BUS BOOT VREFP VREFN SAMPLE UP28 bot28 VDD VSS unit_driver
xdrv29 BUS BOOT VREFP VREFN SAMPLE UP29 bot29 VDD VSS unit_driver
xdrv30 BUS BOOT VREFP VREFN SAMPLE UP30 bot30 VDD VSS unit_driver
xdrv31 BUS BOOT VREFP VREFN SAMPLE UP31 bot31 VDD VSS unit_driver
xdrv32 BUS BOOT VREFP VREFN SAMPLE UP32 bot32 VDD VSS unit_driver
xdrv33 BUS BOOT VREFP VREFN SAMPLE UP33 bot33 VDD VSS unit_driver
xdrv34 BUS BOOT VREFP VREFN SAMPLE UP34 bot34 VDD VSS unit_driver
xdrv35 BUS BOOT VREFP VREFN SAMPLE UP35 bot35 VDD VSS unit_driver
xdrv36 BUS BOOT VREFP VREFN SAMPLE UP36 bot36 VDD VSS unit_driver
xdrv37 BUS BOOT VREFP VREFN SAMPLE UP37 bot37 VDD VSS unit_driver
xdrv38 BUS BOOT VREFP VREFN SAMPLE UP38 bot38 VDD VSS unit_driver
xdrv39 BUS BOOT VREFP VREFN SAMPLE UP39 bot39 VDD VSS unit_driver
xdrv40 BUS BOOT VREFP VREFN SAMPLE UP40 bot40 VDD VSS unit_driver
xdrv41 BUS BOOT VREFP VREFN SAMPLE UP41 bot41 VDD VSS unit_driver
xdrv42 BUS BOOT VREFP VREFN SAMPLE UP42 bot42 VDD VSS unit_driver
xdrv43 BUS BOOT VREFP VREFN SAMPLE UP43 bot43 VDD VSS unit_driver
xdrv44 BUS BOOT VREFP VREFN SAMPLE UP44 bot44 VDD VSS unit_driver
xdrv45 BUS BOOT VREFP VREFN SAMPLE UP45 bot45 VDD VSS unit_driver
xdrv46 BUS BOOT VREFP VREFN SAMPLE UP46 bot46 VDD VSS unit_driver
xdrv47 BUS BOOT VREFP VREFN SAMPLE UP47 bot47 VDD VSS unit_driver
xdrv48 BUS BOOT VREFP VREFN SAMPLE UP48 bot48 VDD VSS unit_driver
xdrv49 BUS BOOT VREFP VREFN SAMPLE UP49 bot49 VDD VSS unit_driver
xdrv50 BUS BOOT VREFP VREFN SAMPLE UP50 bot50 VDD VSS unit_driver
xdrv51 BUS BOOT VREFP VREFN SAMPLE UP51 bot51 VDD VSS unit_driver
xdrv52 BUS BOOT VREFP VREFN SAMPLE UP52 bot52 VDD VSS unit_driver
xdrv53 BUS BOOT VREFP VREFN SAMPLE UP53 bot53 VDD VSS unit_driver
xdrv54 BUS BOOT VREFP VREFN SAMPLE UP54 bot54 VDD VSS unit_driver
xdrv55 BUS BOOT VREFP VREFN SAMPLE UP55 bot55 VDD VSS unit_driver
xdrv56 BUS BOOT VREFP VREFN SAMPLE UP56 bot56 VDD VSS unit_driver
xdrv57 BUS BOOT VREFP VREFN SAMPLE UP57 bot57 VDD VSS unit_driver
xdrv58 BUS BOOT VREFP VREFN SAMPLE UP58 bot58 VDD VSS unit_driver
xdrv59 BUS BOOT VREFP VREFN SAMPLE UP59 bot59 VDD VSS unit_driver
xdrv60 BUS BOOT VREFP VREFN SAMPLE UP60 bot60 VDD VSS unit_driver
xdrv61 BUS BOOT VREFP VREFN SAMPLE UP61 bot61 VDD VSS unit_driver
xdrv62 BUS BOOT VREFP VREFN SAMPLE UP62 bot62 VDD VSS unit_driver
xdrv63 BUS BOOT VREFP VREFN SAMPLE UP63 bot63 VDD VSS unit_driver
xarray TOP
+ bot63 bot62 bot61 bot60 bot59 bot58 bot57 bot56 bot55 bot54 bot53 bot52 bot51 bot50 bot49 bot48
+ bot47 bot46 bot45 bot44 bot43 bot42 bot41 bot40 bot39 bot38 bot37 bot36 bot35 bot34 bot33 bot32
+ bot31 bot30 bot29 bot28 bot27 bot26 bot25 bot24 bot23 bot22 bot21 bot20 bot19 bot18 bot17 bot16
+ bot15 bot14 bot13 bot12 bot11 bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ BL VSS cdac_array
.ends dac_side
