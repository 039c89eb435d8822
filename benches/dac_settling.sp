DAC half-scale settling

* Take the blocks around the array from their schematics
* signoff replaces a cell that its configuration lists, so these lines count
* only in signoff/cdac_array.toml, which lists the array alone.
.include build/netlist/bootstrap_switch.spice
.include build/netlist/top_switch.spice
.include build/netlist/unit_driver.spice
.include build/netlist/rstring.spice
.include build/netlist/tap_mux.spice
.include build/netlist/preamp.spice
.include build/netlist/comparator_bias.spice
.include build/netlist/strongarm.spice
.include build/netlist/sr_latch.spice

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Drive both inputs at mid-scale through the source resistance
vinp inp_source 0 0.75
rinp inp_source VINP 1k
vinn inn_source 0 0.75
rinn inn_source VINN 1k

* Stand in for the logic's bridge outputs, with 100 ps edges
* SAMPLE rises after a short hold in which the boot capacitors charge, and TOPEN starts high.
vsample SAMPLE 0 PWL(0 0 20n 0 20.1n {vdd} 476n {vdd} 476.1n 0)
vtopen TOPEN 0 PWL(0 {vdd} 320n {vdd} 320.1n 0)
vfirst first 0 PWL(0 0 476n 0 476.1n {vdd})
vrise rise 0 PWL(0 0 788n 0 788.1n {vdd})
vfall fall 0 PWL(0 0 476n 0 476.1n {vdd} 788n {vdd} 788.1n 0)
vhalf half 0 {vdd/2}
vclock CMPCLK 0 0
ven EN 0 {vdd}

* Take the common mode from the resistor string
xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring

* Hold the LSB units on tap 8 through the tap muxes
vselon selon 0 {vdd}
vseloff seloff 0 0
xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0
+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff
+ BLP VDD 0 tap_mux
xmuxn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP
+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff
+ BLN VDD 0 tap_mux

* Build both sides of the sampling path
xbootp VINP BUSP SAMPLE BOOTP VDD 0 bootstrap_switch
xbootn VINN BUSN SAMPLE BOOTN VDD 0 bootstrap_switch
xtopp TOPP T8 TOPEN VDD 0 top_switch
xtopn TOPN T8 TOPEN VDD 0 top_switch
xsidep BUSP BOOTP VREFP 0 SAMPLE first rise TOPP BLP VDD 0 dac_side
xsiden BUSN BOOTN VREFP 0 SAMPLE fall 0 TOPN BLN VDD 0 dac_side

* Load the top plates with the comparator, held in reset
.include design/comparator.spice
xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator

.subckt dac_side BUS BOOT VREFP VREFN SAMPLE UPA UPB TOP BL VDD VSS
xdrv0 BUS BOOT VREFP VREFN SAMPLE UPA bot0 VDD VSS unit_driver
xdrv1 BUS BOOT VREFP VREFN SAMPLE UPA bot1 VDD VSS unit_driver
xdrv2 BUS BOOT VREFP VREFN SAMPLE UPA bot2 VDD VSS unit_driver
xdrv3 BUS BOOT VREFP VREFN SAMPLE UPA bot3 VDD VSS unit_driver
xdrv4 BUS BOOT VREFP VREFN SAMPLE UPA bot4 VDD VSS unit_driver
xdrv5 BUS BOOT VREFP VREFN SAMPLE UPA bot5 VDD VSS unit_driver
xdrv6 BUS BOOT VREFP VREFN SAMPLE UPA bot6 VDD VSS unit_driver
xdrv7 BUS BOOT VREFP VREFN SAMPLE UPA bot7 VDD VSS unit_driver
xdrv8 BUS BOOT VREFP VREFN SAMPLE UPA bot8 VDD VSS unit_driver
xdrv9 BUS BOOT VREFP VREFN SAMPLE UPA bot9 VDD VSS unit_driver
xdrv10 BUS BOOT VREFP VREFN SAMPLE UPA bot10 VDD VSS unit_driver
xdrv11 BUS BOOT VREFP VREFN SAMPLE UPA bot11 VDD VSS unit_driver
xdrv12 BUS BOOT VREFP VREFN SAMPLE UPA bot12 VDD VSS unit_driver
xdrv13 BUS BOOT VREFP VREFN SAMPLE UPA bot13 VDD VSS unit_driver
xdrv14 BUS BOOT VREFP VREFN SAMPLE UPA bot14 VDD VSS unit_driver
xdrv15 BUS BOOT VREFP VREFN SAMPLE UPA bot15 VDD VSS unit_driver
xdrv16 BUS BOOT VREFP VREFN SAMPLE UPA bot16 VDD VSS unit_driver
xdrv17 BUS BOOT VREFP VREFN SAMPLE UPA bot17 VDD VSS unit_driver
xdrv18 BUS BOOT VREFP VREFN SAMPLE UPA bot18 VDD VSS unit_driver
xdrv19 BUS BOOT VREFP VREFN SAMPLE UPA bot19 VDD VSS unit_driver
xdrv20 BUS BOOT VREFP VREFN SAMPLE UPA bot20 VDD VSS unit_driver
xdrv21 BUS BOOT VREFP VREFN SAMPLE UPA bot21 VDD VSS unit_driver
xdrv22 BUS BOOT VREFP VREFN SAMPLE UPA bot22 VDD VSS unit_driver
xdrv23 BUS BOOT VREFP VREFN SAMPLE UPA bot23 VDD VSS unit_driver
xdrv24 BUS BOOT VREFP VREFN SAMPLE UPA bot24 VDD VSS unit_driver
xdrv25 BUS BOOT VREFP VREFN SAMPLE UPA bot25 VDD VSS unit_driver
xdrv26 BUS BOOT VREFP VREFN SAMPLE UPA bot26 VDD VSS unit_driver
xdrv27 BUS BOOT VREFP VREFN SAMPLE UPA bot27 VDD VSS unit_driver
xdrv28 BUS BOOT VREFP VREFN SAMPLE UPA bot28 VDD VSS unit_driver
xdrv29 BUS BOOT VREFP VREFN SAMPLE UPA bot29 VDD VSS unit_driver
xdrv30 BUS BOOT VREFP VREFN SAMPLE UPA bot30 VDD VSS unit_driver
xdrv31 BUS BOOT VREFP VREFN SAMPLE UPA bot31 VDD VSS unit_driver
xdrv32 BUS BOOT VREFP VREFN SAMPLE UPB bot32 VDD VSS unit_driver
xdrv33 BUS BOOT VREFP VREFN SAMPLE UPB bot33 VDD VSS unit_driver
xdrv34 BUS BOOT VREFP VREFN SAMPLE UPB bot34 VDD VSS unit_driver
xdrv35 BUS BOOT VREFP VREFN SAMPLE UPB bot35 VDD VSS unit_driver
xdrv36 BUS BOOT VREFP VREFN SAMPLE UPB bot36 VDD VSS unit_driver
xdrv37 BUS BOOT VREFP VREFN SAMPLE UPB bot37 VDD VSS unit_driver
xdrv38 BUS BOOT VREFP VREFN SAMPLE UPB bot38 VDD VSS unit_driver
xdrv39 BUS BOOT VREFP VREFN SAMPLE UPB bot39 VDD VSS unit_driver
xdrv40 BUS BOOT VREFP VREFN SAMPLE UPB bot40 VDD VSS unit_driver
xdrv41 BUS BOOT VREFP VREFN SAMPLE UPB bot41 VDD VSS unit_driver
xdrv42 BUS BOOT VREFP VREFN SAMPLE UPB bot42 VDD VSS unit_driver
xdrv43 BUS BOOT VREFP VREFN SAMPLE UPB bot43 VDD VSS unit_driver
xdrv44 BUS BOOT VREFP VREFN SAMPLE UPB bot44 VDD VSS unit_driver
xdrv45 BUS BOOT VREFP VREFN SAMPLE UPB bot45 VDD VSS unit_driver
xdrv46 BUS BOOT VREFP VREFN SAMPLE UPB bot46 VDD VSS unit_driver
xdrv47 BUS BOOT VREFP VREFN SAMPLE UPB bot47 VDD VSS unit_driver
xdrv48 BUS BOOT VREFP VREFN SAMPLE UPB bot48 VDD VSS unit_driver
xdrv49 BUS BOOT VREFP VREFN SAMPLE UPB bot49 VDD VSS unit_driver
xdrv50 BUS BOOT VREFP VREFN SAMPLE UPB bot50 VDD VSS unit_driver
xdrv51 BUS BOOT VREFP VREFN SAMPLE UPB bot51 VDD VSS unit_driver
xdrv52 BUS BOOT VREFP VREFN SAMPLE UPB bot52 VDD VSS unit_driver
xdrv53 BUS BOOT VREFP VREFN SAMPLE UPB bot53 VDD VSS unit_driver
xdrv54 BUS BOOT VREFP VREFN SAMPLE UPB bot54 VDD VSS unit_driver
xdrv55 BUS BOOT VREFP VREFN SAMPLE UPB bot55 VDD VSS unit_driver
xdrv56 BUS BOOT VREFP VREFN SAMPLE UPB bot56 VDD VSS unit_driver
xdrv57 BUS BOOT VREFP VREFN SAMPLE UPB bot57 VDD VSS unit_driver
xdrv58 BUS BOOT VREFP VREFN SAMPLE UPB bot58 VDD VSS unit_driver
xdrv59 BUS BOOT VREFP VREFN SAMPLE UPB bot59 VDD VSS unit_driver
xdrv60 BUS BOOT VREFP VREFN SAMPLE UPB bot60 VDD VSS unit_driver
xdrv61 BUS BOOT VREFP VREFN SAMPLE UPB bot61 VDD VSS unit_driver
xdrv62 BUS BOOT VREFP VREFN SAMPLE UPB bot62 VDD VSS unit_driver
xdrv63 BUS BOOT VREFP VREFN SAMPLE UPB bot63 VDD VSS unit_driver
xarray TOP bot63 bot62 bot61 bot60 bot59 bot58 bot57 bot56 bot55 bot54 bot53 bot52 bot51 bot50 bot49 bot48 bot47 bot46 bot45 bot44 bot43 bot42 bot41 bot40 bot39 bot38 bot37 bot36 bot35 bot34 bot33 bot32 bot31 bot30 bot29 bot28 bot27 bot26 bot25 bot24 bot23 bot22 bot21 bot20 bot19 bot18 bot17 bot16 bot15 bot14 bot13 bot12 bot11 bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 BL VSS cdac_array
.ends dac_side

.options method=gear
.save v(TOPP) v(TOPN) v(rise) v(half)

.control
set num_threads=1
tran 1n 1290n

* Find the step and its final value
meas tran vhalf find v(half) at=10n
meas tran tstep when v(rise)=$&vhalf rise=1
let diff = v(TOPP) - v(TOPN)
meas tran vbefore find diff at=785n
meas tran vfinal find diff at=1285n

* Take the LSB at the top plates from the step itself
* Each side moves 32 units by VREF, so 64 Cu / Ctot is the differential step over VREF.
let lsb_top = 2.93e-3 * abs(vfinal - vbefore) / 1.5
let tolerance = 0.5 * lsb_top
let error = abs(diff - vfinal)
meas tran tsettled when error=$&tolerance cross=last from=700n
let settle = (tsettled - tstep) * 1e9
let step = abs(vfinal - vbefore)
echo "step_v = $&step"
let lsb_top_mv = lsb_top * 1e3
echo "lsb_top_mv = $&lsb_top_mv"
echo "settle_ns = $&settle"
.endc
.end
