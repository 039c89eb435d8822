comparator input offset by bisection

.include design/comparator.spice

.param overdrive=0

* supply
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
csupply vdd 0 1n

* logic outputs, 100 ps edges
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 156.15n 312.5n)

* top plates at 0.75 V through 1 kOhm, 217 fF each
vinp srcp 0 {0.75 + overdrive / 2}
vinn srcn 0 {0.75 - overdrive / 2}
rinp srcp inp 1k
rinn srcn inn 1k
ctopp inp 0 217f
ctopn inn 0 217f

xdut inp inn clk en cmp vdd 0 comparator
* wire estimate for the bridge input
cload cmp 0 5f

.control
save v(cmp) v(vdd)

* Every trial restarts from the operating point, so no decision depends on the
* one before it. The search brackets +-40 mV, over six times the 6 mV sigma limit.
set low = -40e-3
set high = 40e-3

* confirm the bracket
alterparam overdrive = $low
reset
tran 20p 30n
let decision = v(cmp)[length(v(cmp)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
set low_decision = "$&decision"
alterparam overdrive = $high
reset
tran 20p 30n
let decision = v(cmp)[length(v(cmp)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
set high_decision = "$&decision"
echo "decisions at the bracket ends: $low_decision $high_decision"

* bisect the trip point
set step = 1
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam overdrive = $middle
  reset
  tran 20p 30n
  let decision = v(cmp)[length(v(cmp)) - 1] gt 0.5 * v(vdd)[length(v(vdd)) - 1]
  if decision
    set high = $middle
  else
    set low = $middle
  end
  echo "step $step: overdrive $middle V, CMP $&decision"
  let next = $step + 1
  set step = "$&next"
end

* print the trip point only when the bracket held
let trip = ($low + $high) / 2 * 1e3
if $low_decision = 0 and $high_decision = 1
  echo "offset_mv = $&trip"
else
  echo "Error: trip point outside +-40 mV"
end
.endc
.end
