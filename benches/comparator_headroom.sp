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

* copy of the preamp tail M3 on its labelled nets
* The drawn preamp's devices are renumbered by extraction, so the tail's
* saturation voltage is read from a copy with the same gate and drain voltages.
etailgate tailgate 0 xdut.nbias 0 1
etaildrain taildrain 0 xdut.xpre.tail 0 1
xtailcopy taildrain tailgate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

.control
save v(xdut.xpre.tail) v(xdut.prep) v(xdut.pren) v(vdd)
op

* margin of the tail above its saturation voltage
let tail_vds = v(xdut.xpre.tail)
let tail_vdsat = @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat]
let tail_current = @m.xtailcopy.msky130_fd_pr__nfet_01v8[id]
let margin = (tail_vds - tail_vdsat) * 1e3
let current_ua = tail_current * 1e6
let output_cm = 0.5 * (v(xdut.prep) + v(xdut.pren))
echo "tail at $&tail_vds V, saturation voltage $&tail_vdsat V, $&current_ua uA, output common mode $&output_cm V"
echo "tail_margin_mv = $&margin"
.endc
.end
