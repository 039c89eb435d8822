comparator decision time at 1 mV overdrive

.include design/comparator.spice

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* logic outputs, 100 ps edges
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vclk clk 0 pulse(0 {vdd} 400n 100p 100p 156.15n 312.5n)

* top plates at 0.75 V through 1 kOhm, 217 fF each
* Each 1 mV trial follows a 0.4 V trial of the other sign, so the preamp must
* recover from overload within one settling window. Trials change about 1 ns
* after the falling CLK edge, as the logic applies them.
vinp srcp 0 pwl(0 0.55 557n 0.55 557.2n 0.7505 870n 0.7505 870.2n 0.95 1182n 0.95 1182.2n 0.7495)
vinn srcn 0 pwl(0 0.95 557n 0.95 557.2n 0.7495 870n 0.7495 870.2n 0.55 1182n 0.55 1182.2n 0.7505)
rinp srcp inp 1k
rinn srcn inn 1k
ctopp inp 0 217f
ctopn inn 0 217f

xdut inp inn clk en cmp vdd 0 comparator
* wire estimate for the bridge input
cload cmp 0 5f

.control
save v(clk) v(cmp) v(inp) v(inn) v(vdd)
tran 20p 1400n

* measure both signs
let half = 0.5 * v(vdd)[0]
meas tran rise_delay trig v(clk) val=half td=700n rise=1 targ v(cmp) val=half td=700n rise=1
meas tran fall_delay trig v(clk) val=half td=1300n rise=1 targ v(cmp) val=half td=1300n fall=1
let delay = max(rise_delay, fall_delay) * 1e9
echo "delay_ns = $&delay"
.endc
.end
