comparator preamp tail headroom

.include design/comparator.spice

.param vcm=0.75

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* enabled, clock low, both top plates at the common mode
ven en 0 {vdd}
vclk clk 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut inp inn clk en cmp vdd 0 comparator
* wire estimate for the bridge input
cload cmp 0 5f

.control
save v(xdut.xpre.tail) v(xdut.prep) v(xdut.pren) v(vdd)
op

* margin of the tail above its saturation voltage
let tail_vds = v(xdut.xpre.tail)
let tail_vdsat = @m.xdut.xpre.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_current = @m.xdut.xpre.xm3.msky130_fd_pr__nfet_01v8[id]
let margin = (tail_vds - tail_vdsat) * 1e3
let current_ua = tail_current * 1e6
let output_cm = 0.5 * (v(xdut.prep) + v(xdut.pren))
echo "tail at $&tail_vds V, saturation voltage $&tail_vdsat V, $&current_ua uA, output common mode $&output_cm V"
echo "tail_margin_mv = $&margin"
.endc
.end
