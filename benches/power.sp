sortdac power converting a -1 dBFS sine

* supply and reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* -1 dBFS differential sine at fs/8 through 1k a side
.param amplitude={0.5 * 1.5 * 10**(-1/20)}
vinp inp_source 0 sin(0.75 {amplitude} 25k 0 0 17)
rinp inp_source VINP 1k
vinn inn_source 0 sin(0.75 {-amplitude} 25k 0 0 17)
rinn inn_source VINN 1k

* 3.2 MHz clock, first rising edge at 156.25 ns
vclock CLK 0 pulse(0 {vdd} 156.25n 200p 200p 156.05n 312.5n)

* host pins: reset, then EN at a falling edge, ROT_MODE 2, no order writes
vreset RST_N 0 pwl(0 0 625n 0 625.1n {vdd})
venable EN 0 pwl(0 0 1562.5n 0 1562.6n {vdd})
vrot1 ROT_MODE1 0 {vdd}
vrot0 ROT_MODE0 0 0
vwrite ORD_WE 0 0
vaddr ADDR 0 0
vdata DATA 0 0
vmeas MEAS 0 0

* converter
.include design/sar_logic.spice
.include design/comparator.spice
.include design/sortdac.spice
xdut VINP VINN VREFP 0 CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE
+ ADDR ADDR ADDR ADDR ADDR ADDR DATA DATA DATA DATA DATA DATA MEAS
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0 ORD_OK VDD 0 sortdac

.option klu
.control
save i(vsupply) i(vreference) v(supply) v(DVALID)
tran 20n 43.5u 3.5u

* average over exactly eight frames, and prove that eight frames ran
let supply_power = -v(supply) * i(vsupply)
let reference_power = -1.5 * i(vreference)
meas tran supply_w avg supply_power from=3.5u to=43.5u
meas tran reference_w avg reference_power from=3.5u to=43.5u
meas tran first_valid when v(DVALID)=0.8 rise=1
meas tran eighth_valid when v(DVALID)=0.8 rise=8
let supply_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let power_uw = supply_uw + reference_uw
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "power_uw = $&power_uw"
.endc
.end
