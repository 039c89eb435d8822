comparator decision time at 1 mV overdrive

.include design/comparator.spice

.param vcm=0.75
.param full=1.7 small=1.3m

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* enabled, clock with 100 ps edges
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 400n 100p 100p 156.15n 312.5n)

* top plates, 65 units of 2.65 fF from the bottom plates and 45 fF to ground
* The operating point sets the top plates to vcm, and they then float as they
* do after sampling, so kickback stays on them. The 1 TOhm hold loses under
* 0.05 mV in a trial. The bottom plates carry the trials. Each 1 mV trial
* follows a first trial of a full-scale input of the other sign, which puts
* about 0.10 V and 1.40 V on the top plates. Trials change about 1 ns after
* the falling CLK edge, as the logic applies them.
vbotp botpsource 0 dc {vcm} ac 0.5 pwl(0 {vcm} 20n {vcm} 20.2n {vcm - full / 2} 557n {vcm - full / 2}
+ 557.2n {vcm + small / 2} 870n {vcm + small / 2} 870.2n {vcm + full / 2} 1182n {vcm + full / 2}
+ 1182.2n {vcm - small / 2})
vbotn botnsource 0 dc {vcm} ac -0.5 pwl(0 {vcm} 20n {vcm} 20.2n {vcm + full / 2} 557n {vcm + full / 2}
+ 557.2n {vcm - small / 2} 870n {vcm - small / 2} 870.2n {vcm - full / 2} 1182n {vcm - full / 2}
+ 1182.2n {vcm + small / 2})
* unit drivers of a side, 64 of about 5 kOhm in parallel
* Ideal sources straight on the array stopped ngspice with a timestep too small
* at ff with high passives.
rbotp botpsource botp 100
rbotn botnsource botn 100
carrayp botp inp 172f
carrayn botn inn 172f
cstrayp inp 0 45f
cstrayn inn 0 45f
rholdp inp topref 1t
rholdn inn topref 1t
vtopref topref 0 {vcm}

xdut inp inn clk en cmp vdd 0 comparator
* wire estimate for the bridge input
cload cmp 0 5f

.control
save v(clk) v(cmp) v(inp) v(inn) v(vdd)

* scale the bottom-plate trials by the attenuation to the comparator pins
op
ac lin 1 10k 10k
let attenuation = abs(v(inp, inn))
let full = 1.3 / attenuation
let small = 1e-3 / attenuation
set attenuation = "$&attenuation"
echo "top plate over bottom plate: $attenuation"
alterparam full = $&full
alterparam small = $&small
reset

tran 20p 1400n

* check the overdrive at each 1 mV trial
let top_difference = v(inp) - v(inn)
meas tran overdrive_rise find top_difference at=712n
meas tran overdrive_fall find top_difference at=1337n
let rise_mv = overdrive_rise * 1e3
let fall_mv = overdrive_fall * 1e3
echo "overdrive at the 1 mV trials: $&rise_mv mV and $&fall_mv mV"

* measure both signs
let half = 0.5 * v(vdd)[0]
meas tran rise_delay trig v(clk) val=half td=700n rise=1 targ v(cmp) val=half td=700n rise=1
meas tran fall_delay trig v(clk) val=half td=1300n rise=1 targ v(cmp) val=half td=1300n fall=1
let delay = max(rise_delay, fall_delay) * 1e9
echo "delay_ns = $&delay"
.endc
.end
