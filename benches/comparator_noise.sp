comparator input-referred noise, estimated from .noise and the latch window

.include design/comparator.spice

.param vcm=0.75

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate. The preamp output noise is taken
* from .noise with the clock low, so the StrongARM input pair is its load,
* integrated from 1 Hz to 10 GHz and divided by the preamp gain at the
* comparator pins. The StrongARM's own share comes from one clock edge and
* is divided by the same gain before it is added in power.

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* enabled, one clock edge at 1 ns
* The pulse starts low, so the operating point, .ac and .noise see the reset state.
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)

* top plates, 65 units of 2.65 fF from the bottom plates and 45 fF to ground
* The top plate floats during a decision, so it is held at vcm through a noiseless
* 10 GOhm. Its kT/C belongs to the sampling budget, not to the comparator.
vbottom botn 0 {vcm}
vdiff botp botn dc 0 ac 1
carrayp botp inp 172f
carrayn botn inn 172f
cstrayp inp 0 45f
cstrayn inn 0 45f
rholdp inp topref 10g noisy=0
rholdn inn topref 10g noisy=0
vtopref topref 0 {vcm}

xdut inp inn clk en cmp vdd 0 comparator
* wire estimate for the bridge input
cload cmp 0 5f

* poly resistor against a plain resistor of the same value
vpoly polytop 0 dc 1 ac 1
xpoly polytop polymid 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
rpolyload polymid 0 100k noisy=0
vplain plaintop 0 dc 1 ac 1
rplain plaintop plainmid 100k
rplainload plainmid 0 100k noisy=0

* copy of a StrongARM input device for its thermal noise
* Its terminals are set to those of XM6 in the middle of the latch window.
vprobegate probegate 0 dc 1 ac 1
vprobedrain probedrain 0 1
vprobesource probesource 0 0
vprobesense probedrain probesensed 0
xprobe probesensed probegate probesource 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
hprobe probecurrent 0 vprobesense 1

* copies of XM6 to XM9 on the StrongARM's labelled nets
* The drawn cell's devices are renumbered by extraction, so their operating
* points are read from copies whose terminals follow the same nets.
egate6 gate6 0 xdut.prep 0 1
edrain6 drain6 0 xdut.xarm.xn 0 1
esource6 source6 0 xdut.xarm.ps 0 1
xcopy6 drain6 gate6 source6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
egate7 gate7 0 xdut.pren 0 1
edrain7 drain7 0 xdut.xarm.xp 0 1
xcopy7 drain7 gate7 source6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
earmp armpcopy 0 xdut.armp 0 1
earmn armncopy 0 xdut.armn 0 1
xcopy8 armncopy armpcopy drain6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcopy9 armpcopy armncopy drain7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* simulator temperature in Celsius, for kT
btemperature temperature 0 v=temper

.control
save v(xdut.prep) v(xdut.pren) v(inp) v(inn) v(polymid) v(temperature)

* find the preamp gain at the comparator pins
op
let kt = 1.380649e-23 * (v(temperature) + 273.15)
set kt = "$&kt"
let rpoly = 100k * (1 - v(polymid)) / v(polymid)
alter rplain = rpoly
ac lin 1 10k 10k
let gain = abs(v(xdut.prep, xdut.pren)) / abs(v(inp, inn))
set gain_at_pins = "$&gain"
echo "preamp gain at 10 kHz: $gain_at_pins"

* check that the poly resistor is noisy
* Drop the node list first, because .noise keeps no data while one is set.
delete all
noise v(polymid) vpoly lin 2 1k 2k
set poly_noise = "$&onoise_total"
noise v(plainmid) vplain lin 2 1k 2k
set plain_noise = "$&onoise_total"
let poly_ratio = $poly_noise / $plain_noise
set poly_ratio = "$&poly_ratio"
echo "poly resistor noise over plain resistor noise: $poly_ratio"

* integrate the preamp output noise
noise v(xdut.prep, xdut.pren) vdiff dec 20 1 10g
set preamp_noise = "$&onoise_total"

* follow the StrongARM through one clock edge
* The input pair integrates its noise on the drains XN and XP until either
* cross-coupled NMOS turns on. With G the mean gm integral of XM6 and XM7
* over that window, its input-referred share is 4kT gamma / G, with the
* reset kT/C of the two drains added.
save v(clk) v(vdd) v(xdut.prep) v(xdut.armp) v(xdut.armn) v(xdut.xarm.xn) v(xdut.xarm.xp) v(xdut.xarm.ps)
+ @m.xcopy6.msky130_fd_pr__nfet_01v8[gm] @m.xcopy6.msky130_fd_pr__nfet_01v8[id]
+ @m.xcopy7.msky130_fd_pr__nfet_01v8[gm] @m.xcopy7.msky130_fd_pr__nfet_01v8[id]
+ @m.xcopy8.msky130_fd_pr__nfet_01v8[vth] @m.xcopy9.msky130_fd_pr__nfet_01v8[vth]
tran 1p 2n
let gm_pair = 0.5 * (@m.xcopy6.msky130_fd_pr__nfet_01v8[gm] + @m.xcopy7.msky130_fd_pr__nfet_01v8[gm])
let id_pair = 0.5 * (@m.xcopy6.msky130_fd_pr__nfet_01v8[id] + @m.xcopy7.msky130_fd_pr__nfet_01v8[id])
let drains = 0.5 * (v(xdut.xarm.xn) + v(xdut.xarm.xp))
let turn_on_n = v(xdut.armp) - v(xdut.xarm.xn) - @m.xcopy8.msky130_fd_pr__nfet_01v8[vth]
let turn_on_p = v(xdut.armn) - v(xdut.xarm.xp) - @m.xcopy9.msky130_fd_pr__nfet_01v8[vth]
let turn_on = 0.5 * (turn_on_n + turn_on_p + abs(turn_on_n - turn_on_p))
let half = 0.5 * v(vdd)[0]
meas tran window_start when v(clk)=$&half rise=1
meas tran window_end when turn_on=0 rise=1
meas tran gm_integral integ gm_pair from=window_start to=window_end
meas tran charge integ id_pair from=window_start to=window_end
meas tran drain_start find drains at=window_start
meas tran drain_end find drains at=window_end

* take XM6's terminals where half of the gm integral is reached
let gm_running = integ(gm_pair)
meas tran gm_before find gm_running at=window_start
let gm_half = gm_before + 0.5 * gm_integral
meas tran window_middle when gm_running=$&gm_half rise=1
meas tran gate_middle find v(xdut.prep) at=window_middle
meas tran drain_middle find v(xdut.xarm.xn) at=window_middle
meas tran source_middle find v(xdut.xarm.ps) at=window_middle
set gm_integral = "$&gm_integral"
set charge = "$&charge"
let drain_drop = drain_start - drain_end
set drain_drop = "$&drain_drop"
let window_ps = (window_end - window_start) * 1e12
set window_ps = "$&window_ps"
set gate_middle = "$&gate_middle"
set drain_middle = "$&drain_middle"
set source_middle = "$&source_middle"

* read gamma from the copy's drain noise at 1 GHz, above its flicker corner
alter vprobegate dc = $gate_middle
alter vprobedrain dc = $drain_middle
alter vprobesource dc = $source_middle
op
let gm_probe = @m.xprobe.msky130_fd_pr__nfet_01v8[gm]
set gm_probe = "$&gm_probe"
delete all
noise v(probecurrent) vprobegate lin 2 1g 1.001g
let gamma = onoise_total^2 / 1e6 / (4 * $kt * $gm_probe)

* form the StrongARM share
let gm_over_id = $gm_integral / $charge
let drain_cap_ff = $charge / $drain_drop * 1e15
let integration = 4 * $kt * gamma / $gm_integral
let drain_reset = 2 * $kt * $charge / $drain_drop / $gm_integral^2
let latch_own = sqrt(integration + drain_reset)
let latch_own_mv = latch_own * 1e3
echo "StrongARM window $window_ps ps, gm/Id $&gm_over_id /V, drain $&drain_cap_ff fF, gamma $&gamma"
echo "latch_mv = $&latch_own_mv"

* refer both shares to the comparator pins
let preamp_in = $preamp_noise / $gain_at_pins
let latch_in = latch_own / $gain_at_pins
let total = sqrt(preamp_in^2 + latch_in^2) * 1e6
let preamp_uv = preamp_in * 1e6
let latch_uv = latch_in * 1e6
echo "preamp share uV: $&preamp_uv, StrongARM share uV: $&latch_uv"

* print only when the poly resistor made its thermal noise
let poly_ratio = $poly_ratio
if poly_ratio gt 0.9 and poly_ratio lt 1.1
  echo "noise_uv = $&total"
else
  echo "Error: poly resistor noise is $&poly_ratio of its thermal noise"
end
.endc
.end
