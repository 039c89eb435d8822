comparator input-referred noise, estimated from .noise

.include design/comparator.spice

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate. The preamp output noise is taken
* from .noise with the clock low, so the StrongARM input pair is its load,
* integrated from 1 Hz to 10 GHz and divided by the preamp gain at the
* comparator pins. The StrongARM's own share, divided by the same gain, is
* added in power.

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* enabled, clock low
ven en 0 {vdd}
vclk clk 0 0

* top plates, 65 units of 2.65 fF from the bottom plates and 45 fF to ground
* The top plate floats during a decision, so it is held at 0.75 V through a noiseless
* 10 GOhm. Its kT/C belongs to the sampling budget, not to the comparator.
vcm botn 0 0.75
vdiff botp botn dc 0 ac 1
carrayp botp inp 172f
carrayn botn inn 172f
cstrayp inp 0 45f
cstrayn inn 0 45f
rholdp inp topref 10g noisy=0
rholdn inn topref 10g noisy=0
vtopref topref 0 0.75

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

.control
save v(xdut.prep) v(xdut.pren) v(inp) v(inn) v(polymid)

* find the preamp gain at the comparator pins
op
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
let preamp_in = onoise_total / $gain_at_pins

* add the StrongARM share
* The StrongARM input pair integrates its own noise until its drains have
* fallen by one threshold, which gives 4kT gamma / ((gm/Id) Cx Vth) at its
* input. With gamma 1.5, gm/Id 10 /V, Cx 5 fF and Vth 0.45 V at 85 C this is
* 1.15 mV rms, and the reset kT/C on the drains adds 0.3 mV. The 1.3 mV used
* here covers both and is divided by the simulated preamp gain.
let latch_in = 1.3e-3 / $gain_at_pins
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
