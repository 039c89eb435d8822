dither steps on a top plate

* supply and reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p
xdecap VREFP 0 0 ref_decap

* string taps for the dither cell and the LSB mux
xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring

* frame timing: hold at 300 ns, a state every 50 ns from 450 ns, the LSB step last
.param edge=100p hold=300n start=450n dwell=50n
.param t1={start} t2={start+dwell} t3={start+2*dwell} t4={start+3*dwell}
.param t5={start+4*dwell} t6={start+5*dwell} t7={start+6*dwell} tlsb={start+7*dwell}

* Step the cell through its eight states: j[1:0] picks the small capacitor's tap, j[2] the unit's tap
vs0 S0 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vs1 S1 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vs2 S2 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0)
vs3 S3 0 PWL(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t7} 0 {t7+edge} {vdd})
vm0 M0 0 PWL(0 {vdd} {t4} {vdd} {t4+edge} 0)
vm1 M1 0 PWL(0 0 {t4} 0 {t4+edge} {vdd})
xdither TOPP T8 T9 T10 T11 S0 S1 S2 S3 M0 M1 VDD 0 dither

* LSB unit on tap 8, then tap 9 for the reference step
vsel8 sel8 0 PWL(0 {vdd} {tlsb} {vdd} {tlsb+edge} 0)
vsel9 sel9 0 PWL(0 0 {tlsb} 0 {tlsb+edge} {vdd})
vseloff seloff 0 0
xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0
+ seloff seloff seloff seloff seloff seloff sel9 sel8 seloff seloff seloff seloff seloff seloff seloff seloff
+ BLP VDD 0 tap_mux

* array, top switch and comparator as the top-plate load
xarrayp TOPP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BLP 0 cdac_array
vtopen TOPEN 0 PWL(0 {vdd} {hold} {vdd} {hold+edge} 0)
xtopp TOPP T8 TOPEN VDD 0 top_switch
xtopn TOPN T8 TOPEN VDD 0 top_switch
vclock CMPCLK 0 0
ven EN 0 {vdd}
.include design/comparator.spice
xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator

.options method=gear
.save v(TOPP)

.control
set num_threads=1
tran 0.2n 850n

* Read the top plate at the end of every dwell
let dwell = 50e-9
let first = 450e-9
let reads = vector(10)
let index = 0
while index < 10
  let when = first + (index - 1) * dwell - 1e-9
  meas tran level find v(TOPP) at=$&when
  let reads[index] = level
  let index = index + 1
end

* Remove the hold drift, taken from the dwell before the first step
let drift = reads[1] - reads[0]
let corrected = vector(10)
let index = 0
while index < 10
  let corrected[index] = reads[index] - index * drift
  let index = index + 1
end

* One LSB moves one plate by twice the LSB unit's tap step
let lsb_v = 2 * (corrected[9] - corrected[8])
let lsb_mv = lsb_v * 1e3
echo "lsb_mv = $&lsb_mv"
let steps = vector(8)
let index = 0
while index < 8
  let steps[index] = (corrected[index + 1] - corrected[1]) / lsb_v
  let index = index + 1
end
let state_1 = steps[1]
echo "state_1_lsb = $&state_1"
let state_2 = steps[2]
echo "state_2_lsb = $&state_2"
let state_3 = steps[3]
echo "state_3_lsb = $&state_3"
let state_4 = steps[4]
echo "state_4_lsb = $&state_4"
let state_5 = steps[5]
echo "state_5_lsb = $&state_5"
let state_6 = steps[6]
echo "state_6_lsb = $&state_6"
let state_7 = steps[7]
echo "state_7_lsb = $&state_7"

* Sort the states, then take the largest gap, the one across the next code included
let sorted = steps
let pass = 0
while pass < 8
  let index = 0
  while index < 7
    if sorted[index] > sorted[index + 1]
      let swap = sorted[index]
      let sorted[index] = sorted[index + 1]
      let sorted[index + 1] = swap
    end
    let index = index + 1
  end
  let pass = pass + 1
end
let gap = 1 + sorted[0] - sorted[7]
let index = 0
while index < 7
  if sorted[index + 1] - sorted[index] > gap
    let gap = sorted[index + 1] - sorted[index]
  end
  let index = index + 1
end
echo "gap_lsb = $&gap"
.endc
.end
