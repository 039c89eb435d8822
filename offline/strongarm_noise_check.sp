StrongARM input noise, seeded transient against the estimate

* The inputs sit at common, the preamp output common mode, 1.115 V at tt (the
* comparator_headroom operating point). Pass another corner's value with --at.
.param common=1.115 overdrive=1m gamma=0 cycles=400

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* StrongARM inputs, +overdrive for the first half of the cycles, then -overdrive
* The 60 fF and 2 kOhm hold kickback through the latch window as the preamp
* output capacitors do, and recover within the 1 ns reset.
bsourcep sourcep 0 v={common} + 0.5 * {overdrive} * (time < {cycles} * 2n - 0.25n ? 1 : -1)
bsourcen sourcen 0 v={common} - 0.5 * {overdrive} * (time < {cycles} * 2n - 0.25n ? 1 : -1)
rinp sourcep inp 2k
rinn sourcen inn 2k
cinp inp 0 60f
cinn inn 0 60f

* clock, 1 ns evaluation in every 2 ns
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)

xarm inp inn clk armp armn vdd 0 strongarm
xhold armn armp cmp vdd 0 sr_latch
* wire estimate for the bridge input
cload cmp 0 5f

* replicas of XM6 and XM7 that give their gm at every instant
* Each follows its device's terminals, and a second copy with 1 mV more on the
* gate gives the slope.
egate6 gate6 0 inp 0 1
bgate6 gate6up 0 v=v(inp) + 1m
edrain6 drain6 0 xarm.xn 0 1
esource6 source6 0 xarm.ps 0 1
vsense6 drain6 drain6s 0
vsense6up drain6 drain6sup 0
xreplica6 drain6s gate6 source6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica6up drain6sup gate6up source6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
bgm6 gm6 0 v=max((i(vsense6up) - i(vsense6)) / 1m, 0)
egate7 gate7 0 inn 0 1
bgate7 gate7up 0 v=v(inn) + 1m
edrain7 drain7 0 xarm.xp 0 1
esource7 source7 0 xarm.ps 0 1
vsense7 drain7 drain7s 0
vsense7up drain7 drain7sup 0
xreplica7 drain7s gate7 source7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xreplica7up drain7sup gate7up source7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
bgm7 gm7 0 v=max((i(vsense7up) - i(vsense7)) / 1m, 0)

* copies of the cross-coupled NMOS XM8 and XM9 for their thresholds
earmp armpcopy 0 armp 0 1
earmn armncopy 0 armn 0 1
xreplica8 armncopy armpcopy drain6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xreplica9 armpcopy armncopy drain7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* channel noise of the input pair, 4kT gamma gm, from seeded 4 ps Gaussian steps
* The 1 nS under the root keeps its slope finite where gm is zero, and the
* 0.7 ps delay keeps the steps off the clock edges, where coinciding
* breakpoints stopped ngspice with a timestep too small.
vwhite6 white6 0 dc 0 trrandom(2 4p 0.7p 1 0)
vwhite7 white7 0 dc 0 trrandom(2 4p 0.7p 1 0)
bnoise6 xarm.xn xarm.ps i=sqrt({gamma} * 4 * 1.380649e-23 * (temper + 273.15) / 8e-12) * sqrt(max(v(gm6), 0) + 1e-9) * v(white6)
bnoise7 xarm.xp xarm.ps i=sqrt({gamma} * 4 * 1.380649e-23 * (temper + 273.15) / 8e-12) * sqrt(max(v(gm7), 0) + 1e-9) * v(white7)

* copy of a StrongARM input device for its thermal noise
vprobegate probegate 0 dc 1 ac 1
vprobedrain probedrain 0 1
vprobesource probesource 0 0
vprobesense probedrain probesensed 0
xprobe probesensed probegate probesource 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
hprobe probecurrent 0 vprobesense 1
btemperature temperature 0 v=temper

.control
save v(temperature)
op
let kt = 1.380649e-23 * (v(temperature) + 273.15)
set kt = "$&kt"

* find the latch window of the first edge, noiseless, as the noise bench does
save v(clk) v(vdd) v(inp) v(armp) v(armn) v(xarm.xn) v(xarm.xp) v(xarm.ps) v(gm6) v(gm7)
+ @m.xreplica8.msky130_fd_pr__nfet_01v8[vth] @m.xreplica9.msky130_fd_pr__nfet_01v8[vth]
+ i(vsense6) i(vsense7)
tran 1p 2n
let gm_pair = 0.5 * (v(gm6) + v(gm7))
let id_pair = 0.5 * (i(vsense6) + i(vsense7))
let drains = 0.5 * (v(xarm.xn) + v(xarm.xp))
let turn_on_n = v(armp) - v(xarm.xn) - @m.xreplica8.msky130_fd_pr__nfet_01v8[vth]
let turn_on_p = v(armn) - v(xarm.xp) - @m.xreplica9.msky130_fd_pr__nfet_01v8[vth]
let turn_on = 0.5 * (turn_on_n + turn_on_p + abs(turn_on_n - turn_on_p))
let half = 0.5 * v(vdd)[0]
meas tran window_start when v(clk)=$&half rise=1
meas tran window_end when turn_on=0 rise=1
meas tran gm_integral integ gm_pair from=window_start to=window_end
meas tran charge integ id_pair from=window_start to=window_end
meas tran drain_start find drains at=window_start
meas tran drain_end find drains at=window_end
let gm_running = integ(gm_pair)
meas tran gm_before find gm_running at=window_start
let gm_half = gm_before + 0.5 * gm_integral
meas tran window_middle when gm_running=$&gm_half rise=1
meas tran gate_middle find v(inp) at=window_middle
meas tran drain_middle find v(xarm.xn) at=window_middle
meas tran source_middle find v(xarm.ps) at=window_middle
set gm_integral = "$&gm_integral"
set charge = "$&charge"
let drain_drop = drain_start - drain_end
set drain_drop = "$&drain_drop"
set gate_middle = "$&gate_middle"
set drain_middle = "$&drain_middle"
set source_middle = "$&source_middle"

* read gamma from the copy's drain noise at 1 GHz
alter vprobegate dc = $gate_middle
alter vprobedrain dc = $drain_middle
alter vprobesource dc = $source_middle
op
let gm_probe = @m.xprobe.msky130_fd_pr__nfet_01v8[gm]
set gm_probe = "$&gm_probe"
delete all
noise v(probecurrent) vprobegate lin 2 1g 1.001g
let gamma = onoise_total^2 / 1e6 / (4 * $kt * $gm_probe)
set gamma = "$&gamma"

* estimate, as in the noise bench, without and with the drain reset
let integration = 4 * $kt * $gamma / $gm_integral
let drain_reset = 2 * $kt * $charge / $drain_drop / $gm_integral^2
let estimate_mv = sqrt(integration) * 1e3
let estimate_reset_mv = sqrt(integration + drain_reset) * 1e3
set estimate_mv = "$&estimate_mv"
echo "gamma $gamma"
echo "estimate_mv = $estimate_mv"
echo "estimate_with_reset_mv = $&estimate_reset_mv"

* decide 400 cycles at +overdrive and 400 at -overdrive, with the noise on
* The overdrive is one estimate, where about 84 % of the decisions follow it.
alterparam gamma = $gamma
let overdrive = $estimate_mv * 1e-3
alterparam overdrive = $&overdrive
reset
save v(cmp) v(vdd)
tran 2n 1.6u 0 2p
linearize v(cmp) v(vdd)
let decided = v(cmp) gt 0.5 * v(vdd)
wrdata decisions.txt decided
echo "overdrive_mv = $estimate_mv"
.endc
.end
