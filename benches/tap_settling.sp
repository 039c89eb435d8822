LSB tap settling

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Decouple the reference on chip, as the converter top does
xdecap VREFP 0 0 ref_decap

* Place the frame: the first tap change at the hold edge, one a clock cycle after it, and a second
* conversion ten cycles later
.param cycle=312.5n edge=100p ta=1156.25n tb={ta+10*cycle}

* Stand in for the logic's TAP outputs, one-hot with 100 ps edges
* Conversion A steps the P tap 8, 0, 8, 12, 14, 15 and conversion B steps it 8, 0, 8, 4, 6, 7, so that B takes
* down steps where A takes up steps.
* Every edge of one line coincides with an edge of another, as the logic changes TAP on one clock edge.
vsel0 sel0 0 PWL(0 0 {ta} 0 {ta+edge} {vdd} {ta+cycle} {vdd} {ta+cycle+edge} 0
+ {tb} 0 {tb+edge} {vdd} {tb+cycle} {vdd} {tb+cycle+edge} 0)
vsel6 sel6 0 PWL(0 0 {tb+3*cycle} 0 {tb+3*cycle+edge} {vdd} {tb+4*cycle} {vdd} {tb+4*cycle+edge} 0)
vsel7 sel7 0 PWL(0 0 {tb+4*cycle} 0 {tb+4*cycle+edge} {vdd} {tb+5*cycle} {vdd} {tb+5*cycle+edge} 0)
vsel4 sel4 0 PWL(0 0 {tb+2*cycle} 0 {tb+2*cycle+edge} {vdd} {tb+3*cycle} {vdd} {tb+3*cycle+edge} 0)
vsel8 sel8 0 PWL(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+cycle} 0 {ta+cycle+edge} {vdd} {ta+2*cycle} {vdd} {ta+2*cycle+edge} 0
+ {ta+5*cycle} 0 {ta+5*cycle+edge} {vdd} {tb} {vdd} {tb+edge} 0 {tb+cycle} 0 {tb+cycle+edge} {vdd}
+ {tb+2*cycle} {vdd} {tb+2*cycle+edge} 0 {tb+5*cycle} 0 {tb+5*cycle+edge} {vdd})
vsel12 sel12 0 PWL(0 0 {ta+2*cycle} 0 {ta+2*cycle+edge} {vdd} {ta+3*cycle} {vdd} {ta+3*cycle+edge} 0)
vsel14 sel14 0 PWL(0 0 {ta+3*cycle} 0 {ta+3*cycle+edge} {vdd} {ta+4*cycle} {vdd} {ta+4*cycle+edge} 0)
vsel15 sel15 0 PWL(0 0 {ta+4*cycle} 0 {ta+4*cycle+edge} {vdd} {ta+5*cycle} {vdd} {ta+5*cycle+edge} 0)
vseloff seloff 0 0

* Open the top switches half a cycle before each conversion, as at the sampling instant
vtopen TOPEN 0 PWL(0 {vdd} {ta-0.5*cycle} {vdd} {ta-0.5*cycle+edge} 0 {ta+5*cycle} 0 {ta+5*cycle+edge} {vdd}
+ {tb-0.5*cycle} {vdd} {tb-0.5*cycle+edge} 0)
vclock CMPCLK 0 0
ven EN 0 {vdd}

* Build the string and both tap muxes, the N mux on tap 16 - i
xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring
xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0
+ sel15 sel14 seloff sel12 seloff seloff seloff sel8 sel7 sel6 seloff sel4 seloff seloff seloff sel0
+ BLP VDD 0 tap_mux
xmuxn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP
+ sel15 sel14 seloff sel12 seloff seloff seloff sel8 sel7 sel6 seloff sel4 seloff seloff seloff sel0
+ BLN VDD 0 tap_mux

* Load each LSB unit with its array, top switch and comparator input
xarrayp TOPP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BLP 0 cdac_array
xarrayn TOPN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BLN 0 cdac_array
xtopp TOPP T8 TOPEN VDD 0 top_switch
xtopn TOPN T8 TOPEN VDD 0 top_switch
.include design/comparator.spice
xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator

.options method=gear
.save v(BLP) v(BLN)

.control
set num_threads=1
tran 0.2n 6156.25n
let diff = v(BLP) - v(BLN)

* Settle to 1/16 LSB at the input, 64/16 LSB of 2.93 mV differential on the LSB bottom plates
let tolerance = 64 / 16 * 2.9297e-3
let tolerance_mv = tolerance * 1e3
echo "tolerance_mv = $&tolerance_mv"

* List the ten tap edges of the two conversions, then find when each one settles for good
let cycle = 312.5e-9
let ta = 1156.25e-9
let tb = ta + 10 * cycle
compose edges values 0 1 2 3 4 10 11 12 13 14
let worst = 0
let index = 0
while index < 10
  let start = ta + edges[index] * cycle
  let settled_read = start + cycle - 2n
  meas tran final find diff at=$&settled_read
  let error = abs(diff - final)
  meas tran tsettled when error=$&tolerance cross=last from=$&start to=$&settled_read
  let settle = (tsettled - start) * 1e9
  let start_ns = start * 1e9
  echo "edge $&index at $&start_ns ns settles in $&settle ns"
  if settle > worst
    let worst = settle
  end
  let index = index + 1
end
echo "settle_ns = $&worst"
.endc
.end
