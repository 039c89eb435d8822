sortdac measurement frames of one slot

* supply and reference
vsupply supply 0 {vdd}
rsupply supply AVDD 1
csupply AVDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* both inputs quiet at the common mode
vinp inp_source 0 0.75
rinp inp_source VINP 1k
vinn inn_source 0 0.75
rinn inn_source VINN 1k

* 3.2 MHz clock, rising edge n at 156.25 ns + (n - 1) 312.5 ns
vclock CLK 0 pulse(0 {vdd} 156.15n 200p 200p 156.05n 312.5n)

* host: reset, slot 1 written to position 0, one dither cycle of 16 frames
.include benches/host/measurement_host.spice
xhost RST_N EN MEAS ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3 ORD_ADDR2 ORD_ADDR1
+ ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 ERR CLK DVALID ORD_OK
+ ORD_RDATA5 ORD_RDATA4 ORD_RDATA3 ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 AVDD 0 measurement_host

* converter
.include design/sar_logic.spice
.include design/comparator.spice
.include design/sortdac.spice
xdut VINP VINN VREFP 0 CLK RST_N EN ROT_MODE1 ROT_MODE0 ORD_WE ORD_ADDR5 ORD_ADDR4 ORD_ADDR3
+ ORD_ADDR2 ORD_ADDR1 ORD_ADDR0 ORD_WDATA5 ORD_WDATA4 ORD_WDATA3 ORD_WDATA2 ORD_WDATA1 ORD_WDATA0 MEAS
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID ORD_RDATA5 ORD_RDATA4 ORD_RDATA3
+ ORD_RDATA2 ORD_RDATA1 ORD_RDATA0 ORD_OK AVDD 0 sortdac

.option klu
.control
set num_threads=1
save v(ERR) v(DVALID)
tran 20n 104u

* Void the run when the host saw a wrong read-back or a late ORD_OK
meas tran host_error max v(ERR)
if host_error > 0.5
  echo "Error: the host found an order read-back or ORD_OK fault"
else

* Prove that the sixteenth frame presented its code
meas tran last_valid when v(DVALID)=0.9 rise=16
let last_valid_us = last_valid * 1e6
echo "last_valid_us = $&last_valid_us"
end
.endc
.end
