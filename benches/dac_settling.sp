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
.include build/netlist/bias_decap.spice
.include build/netlist/strongarm.spice
.include build/netlist/sr_latch.spice
.include build/netlist/ref_decap.spice

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Decouple the reference on chip, as the converter top does
xdecap VREFP 0 0 ref_decap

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
.include benches/dac_side.spice
xbootp VINP BUSP SAMPLE BOOTP VDD 0 bootstrap_switch
xbootn VINN BUSN SAMPLE BOOTN VDD 0 bootstrap_switch
xtopp TOPP T8 TOPEN VDD 0 top_switch
xtopn TOPN T8 TOPEN VDD 0 top_switch
xsidep BUSP BOOTP VREFP 0 SAMPLE
+ rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise
+ rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise
+ first first first first first first first first first first first first first first first first
+ first first first first first first first first first first first first first first first first
+ TOPP BLP VDD 0 dac_side
xsiden BUSN BOOTN VREFP 0 SAMPLE
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall
+ fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall
+ TOPN BLN VDD 0 dac_side

* Load the top plates with the comparator, held in reset
.include design/comparator.spice
xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator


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
