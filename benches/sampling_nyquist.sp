Sampling error with an input near fs/2
* Written by tools/sampling_deck.py

* Take every leaf from its schematic
* signoff replaces a cell that its configuration lists, so a line here counts only where the
* configuration leaves that cell out.
.include build/netlist/bootstrap_switch.spice
.include build/netlist/top_switch.spice
.include build/netlist/unit_driver.spice
.include build/netlist/cdac_array.spice
.include build/netlist/rstring.spice
.include build/netlist/tap_mux.spice
.include build/netlist/dither.spice
.include build/netlist/preamp.spice
.include build/netlist/comparator_bias.spice
.include build/netlist/bias_decap.spice
.include build/netlist/strongarm.spice
.include build/netlist/sr_latch.spice
.include build/netlist/ref_decap.spice

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Decouple the reference on chip, as the converter top does
xdecap VREFP 0 0 ref_decap

* Drive a -1 dBFS sine of 93.3333 kHz through the source resistance
* The 15 sampling instants step by 168.000 degrees from 73.6 degrees, so they cover the whole period.
vinp inp_source 0 SIN(0.75 0.668438 93333.333333 0 0 6.3983)
rinp inp_source VINP 1k
vinn inn_source 0 SIN(0.75 -0.668438 93333.333333 0 0 6.3983)
rinn inn_source VINN 1k

* Stand in for the logic's bridge outputs, with 100 ps edges
* Each frame holds a trial just below the input from the fall of SAMPLE, and one more P unit from the next
* clock edge brackets the input from above. After the last frame each group is weighed against all smaller
* groups together, each time from a top-plate reset, so that the run knows its own weights.
vsample SAMPLE 0 PWL(0 0 437.50n 0 437.60n {vdd} 2156.25n {vdd} 2156.35n 0 5437.50n 0 5437.60n {vdd} 7156.25n {vdd} 7156.35n 0 10437.50n 0 10437.60n {vdd} 12156.25n {vdd} 12156.35n 0 15437.50n 0 15437.60n {vdd} 17156.25n {vdd} 17156.35n 0 20437.50n 0 20437.60n {vdd} 22156.25n {vdd} 22156.35n 0 25437.50n 0 25437.60n {vdd} 27156.25n {vdd} 27156.35n 0 30437.50n 0 30437.60n {vdd} 32156.25n {vdd} 32156.35n 0 35437.50n 0 35437.60n {vdd} 37156.25n {vdd} 37156.35n 0 40437.50n 0 40437.60n {vdd} 42156.25n {vdd} 42156.35n 0 45437.50n 0 45437.60n {vdd} 47156.25n {vdd} 47156.35n 0 50437.50n 0 50437.60n {vdd} 52156.25n {vdd} 52156.35n 0 55437.50n 0 55437.60n {vdd} 57156.25n {vdd} 57156.35n 0 60437.50n 0 60437.60n {vdd} 62156.25n {vdd} 62156.35n 0 65437.50n 0 65437.60n {vdd} 67156.25n {vdd} 67156.35n 0 70437.50n 0 70437.60n {vdd} 72156.25n {vdd} 72156.35n 0)
vtopen TOPEN 0 PWL(0 0 437.50n 0 437.60n {vdd} 2000.00n {vdd} 2000.10n 0 5437.50n 0 5437.60n {vdd} 7000.00n {vdd} 7000.10n 0 10437.50n 0 10437.60n {vdd} 12000.00n {vdd} 12000.10n 0 15437.50n 0 15437.60n {vdd} 17000.00n {vdd} 17000.10n 0 20437.50n 0 20437.60n {vdd} 22000.00n {vdd} 22000.10n 0 25437.50n 0 25437.60n {vdd} 27000.00n {vdd} 27000.10n 0 30437.50n 0 30437.60n {vdd} 32000.00n {vdd} 32000.10n 0 35437.50n 0 35437.60n {vdd} 37000.00n {vdd} 37000.10n 0 40437.50n 0 40437.60n {vdd} 42000.00n {vdd} 42000.10n 0 45437.50n 0 45437.60n {vdd} 47000.00n {vdd} 47000.10n 0 50437.50n 0 50437.60n {vdd} 52000.00n {vdd} 52000.10n 0 55437.50n 0 55437.60n {vdd} 57000.00n {vdd} 57000.10n 0 60437.50n 0 60437.60n {vdd} 62000.00n {vdd} 62000.10n 0 65437.50n 0 65437.60n {vdd} 67000.00n {vdd} 67000.10n 0 70437.50n 0 70437.60n {vdd} 72000.00n {vdd} 72000.10n 0 72781.30n 0 72781.40n {vdd} 72881.30n {vdd} 72881.40n 0 73181.30n 0 73181.40n {vdd} 73281.30n {vdd} 73281.40n 0 73581.30n 0 73581.40n {vdd} 73681.30n {vdd} 73681.40n 0 73981.30n 0 73981.40n {vdd} 74081.30n {vdd} 74081.40n 0 74381.30n 0 74381.40n {vdd} 74481.30n {vdd} 74481.40n 0 74781.30n 0 74781.40n {vdd} 74881.30n {vdd} 74881.40n 0 75181.30n 0 75181.40n {vdd} 75281.30n {vdd} 75281.40n 0)
vuppu32 up_p_u32 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 72781.30n 0 72781.40n {vdd} 73031.30n {vdd} 73031.40n 0)
vuppu16 up_p_u16 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 73031.30n 0 73031.40n {vdd} 73431.30n {vdd} 73431.40n 0)
vuppu8 up_p_u8 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 73031.30n 0 73031.40n {vdd} 73181.30n {vdd} 73181.40n 0 73431.30n 0 73431.40n {vdd} 73831.30n {vdd} 73831.40n 0)
vuppu4 up_p_u4 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 73031.30n 0 73031.40n {vdd} 73181.30n {vdd} 73181.40n 0 73431.30n 0 73431.40n {vdd} 73581.30n {vdd} 73581.40n 0 73831.30n 0 73831.40n {vdd} 74231.30n {vdd} 74231.40n 0)
vuppu2 up_p_u2 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 72156.25n 0 72156.35n {vdd} 72781.30n {vdd} 72781.40n 0 73031.30n 0 73031.40n {vdd} 73181.30n {vdd} 73181.40n 0 73431.30n 0 73431.40n {vdd} 73581.30n {vdd} 73581.40n 0 73831.30n 0 73831.40n {vdd} 73981.30n {vdd} 73981.40n 0 74231.30n 0 74231.40n {vdd} 74631.30n {vdd} 74631.40n 0 74781.30n 0 74781.40n {vdd})
vuppu1a up_p_u1a 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd} 72781.30n {vdd} 72781.40n 0 73031.30n 0 73031.40n {vdd} 73181.30n {vdd} 73181.40n 0 73431.30n 0 73431.40n {vdd} 73581.30n {vdd} 73581.40n 0 73831.30n 0 73831.40n {vdd} 73981.30n {vdd} 73981.40n 0 74231.30n 0 74231.40n {vdd} 74381.30n {vdd} 74381.40n 0 74631.30n 0 74631.40n {vdd} 75031.30n {vdd} 75031.40n 0 75181.30n 0 75181.40n {vdd})
vuppu1b up_p_u1b 0 PWL(0 0 2468.75n 0 2468.85n {vdd} 5437.50n {vdd} 5437.60n 0 7468.75n 0 7468.85n {vdd} 10437.50n {vdd} 10437.60n 0 12468.75n 0 12468.85n {vdd} 15437.50n {vdd} 15437.60n 0 17468.75n 0 17468.85n {vdd} 20437.50n {vdd} 20437.60n 0 22468.75n 0 22468.85n {vdd} 25437.50n {vdd} 25437.60n 0 27468.75n 0 27468.85n {vdd} 30437.50n {vdd} 30437.60n 0 32468.75n 0 32468.85n {vdd} 35437.50n {vdd} 35437.60n 0 37468.75n 0 37468.85n {vdd} 40437.50n {vdd} 40437.60n 0 42468.75n 0 42468.85n {vdd} 45437.50n {vdd} 45437.60n 0 47468.75n 0 47468.85n {vdd} 50437.50n {vdd} 50437.60n 0 52468.75n 0 52468.85n {vdd} 55437.50n {vdd} 55437.60n 0 57468.75n 0 57468.85n {vdd} 60437.50n {vdd} 60437.60n 0 62468.75n 0 62468.85n {vdd} 65437.50n {vdd} 65437.60n 0 67468.75n 0 67468.85n {vdd} 70437.50n {vdd} 70437.60n 0 72468.75n 0 72468.85n {vdd} 72781.30n {vdd} 72781.40n 0 73031.30n 0 73031.40n {vdd} 73181.30n {vdd} 73181.40n 0 73431.30n 0 73431.40n {vdd} 73581.30n {vdd} 73581.40n 0 73831.30n 0 73831.40n {vdd} 73981.30n {vdd} 73981.40n 0 74231.30n 0 74231.40n {vdd} 74381.30n {vdd} 74381.40n 0 74631.30n 0 74631.40n {vdd} 74781.30n {vdd} 74781.40n 0 75031.30n 0 75031.40n {vdd} 75431.30n {vdd} 75431.40n 0 75581.30n 0 75581.40n {vdd})
vupnu32 up_n_u32 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd} 72781.30n {vdd} 72781.40n 0 73031.30n 0 73031.40n {vdd})
vupnu16 up_n_u16 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd} 73031.30n {vdd} 73031.40n 0 73431.30n 0 73431.40n {vdd})
vupnu8 up_n_u8 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd} 73031.30n {vdd} 73031.40n 0 73181.30n 0 73181.40n {vdd} 73431.30n {vdd} 73431.40n 0 73831.30n 0 73831.40n {vdd})
vupnu4 up_n_u4 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 72156.25n 0 72156.35n {vdd} 73031.30n {vdd} 73031.40n 0 73181.30n 0 73181.40n {vdd} 73431.30n {vdd} 73431.40n 0 73581.30n 0 73581.40n {vdd} 73831.30n {vdd} 73831.40n 0 74231.30n 0 74231.40n {vdd})
vupnu2 up_n_u2 0 PWL(0 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72781.30n 0 72781.40n {vdd} 73031.30n {vdd} 73031.40n 0 73181.30n 0 73181.40n {vdd} 73431.30n {vdd} 73431.40n 0 73581.30n 0 73581.40n {vdd} 73831.30n {vdd} 73831.40n 0 73981.30n 0 73981.40n {vdd} 74231.30n {vdd} 74231.40n 0 74631.30n 0 74631.40n {vdd} 74781.30n {vdd} 74781.40n 0)
vupnu1a up_n_u1a 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72781.30n 0 72781.40n {vdd} 73031.30n {vdd} 73031.40n 0 73181.30n 0 73181.40n {vdd} 73431.30n {vdd} 73431.40n 0 73581.30n 0 73581.40n {vdd} 73831.30n {vdd} 73831.40n 0 73981.30n 0 73981.40n {vdd} 74231.30n {vdd} 74231.40n 0 74381.30n 0 74381.40n {vdd} 74631.30n {vdd} 74631.40n 0 75031.30n 0 75031.40n {vdd} 75181.30n {vdd} 75181.40n 0)
vupnu1b up_n_u1b 0 PWL(0 0 72781.30n 0 72781.40n {vdd} 73031.30n {vdd} 73031.40n 0 73181.30n 0 73181.40n {vdd} 73431.30n {vdd} 73431.40n 0 73581.30n 0 73581.40n {vdd} 73831.30n {vdd} 73831.40n 0 73981.30n 0 73981.40n {vdd} 74231.30n {vdd} 74231.40n 0 74381.30n 0 74381.40n {vdd} 74631.30n {vdd} 74631.40n 0 74781.30n 0 74781.40n {vdd} 75031.30n {vdd} 75031.40n 0 75431.30n 0 75431.40n {vdd} 75581.30n {vdd} 75581.40n 0)
vclock CMPCLK 0 0
ven EN 0 {vdd}

* Take the common mode from the resistor string
xstring VREFP 0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 rstring

* Hold the LSB units on tap 8 through the tap muxes
vselon selon 0 {vdd}
vseloff seloff 0 0
xmuxp T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0
+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff
+ BLP VDD 0 tap_mux
xmuxn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP
+ seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff seloff
+ BLN VDD 0 tap_mux

* Build both sides of the sampling path
.include benches/dac_side.spice
xbootp VINP BUSP SAMPLE BOOTP VDD 0 bootstrap_switch
xbootn VINN BUSN SAMPLE BOOTN VDD 0 bootstrap_switch
xtopp TOPP T8 TOPEN VDD 0 top_switch
xtopn TOPN T8 TOPEN VDD 0 top_switch

* Park a dither cell on each top plate on tap 8, as the converter does in conversion frames
xditherp TOPP T8 T9 T10 T11 VDD 0 0 0 VDD 0 VDD 0 dither
xdithern TOPN T8 T9 T10 T11 VDD 0 0 0 VDD 0 VDD 0 dither
xsidep BUSP BOOTP VREFP 0 SAMPLE
+ up_p_u1b up_p_u1a up_p_u2 up_p_u2 up_p_u4 up_p_u4 up_p_u4 up_p_u4 up_p_u8 up_p_u8 up_p_u8 up_p_u8 up_p_u8 up_p_u8 up_p_u8 up_p_u8
+ up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16 up_p_u16
+ up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32
+ up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32 up_p_u32
+ TOPP BLP VDD 0 dac_side
xsiden BUSN BOOTN VREFP 0 SAMPLE
+ up_n_u1b up_n_u1a up_n_u2 up_n_u2 up_n_u4 up_n_u4 up_n_u4 up_n_u4 up_n_u8 up_n_u8 up_n_u8 up_n_u8 up_n_u8 up_n_u8 up_n_u8 up_n_u8
+ up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16 up_n_u16
+ up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32
+ up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32 up_n_u32
+ TOPN BLN VDD 0 dac_side

* Load the top plates with the comparator, held in reset
.include design/comparator.spice
xcomparator TOPN TOPP CMPCLK EN CMP VDD 0 comparator

.options method=gear
.save v(TOPP) v(TOPN) v(inp_source) v(inn_source)

.control
set num_threads=1
* Steps of at most 20 ns, as in the block parameters' sampling path deck; with the default of the 5 ns
* print step the two sampling decks took 2.0 and 2.3 times as long at tt, and their figures moved by 0.001 LSB or less
tran 5n 75.7313u 0 20n
let diff = v(TOPP) - v(TOPN)
let source = v(inp_source) - v(inn_source)

* Weigh each group against all smaller groups together, in steps of the smallest group
* The drawn array's units differ by their wiring, so nominal weights would read as sampling error.
* Each comparison starts from a top-plate reset in its first pattern, so both reads find the comparator near
* balance, where it holds no overload charge.
meas tran p_u32_heavy find v(TOPP) at=73029.30n
meas tran n_u32_light find v(TOPN) at=73029.30n
meas tran p_u32_light find v(TOPP) at=73179.30n
meas tran n_u32_heavy find v(TOPN) at=73179.30n
meas tran p_u16_heavy find v(TOPP) at=73429.30n
meas tran n_u16_light find v(TOPN) at=73429.30n
meas tran p_u16_light find v(TOPP) at=73579.30n
meas tran n_u16_heavy find v(TOPN) at=73579.30n
meas tran p_u8_heavy find v(TOPP) at=73829.30n
meas tran n_u8_light find v(TOPN) at=73829.30n
meas tran p_u8_light find v(TOPP) at=73979.30n
meas tran n_u8_heavy find v(TOPN) at=73979.30n
meas tran p_u4_heavy find v(TOPP) at=74229.30n
meas tran n_u4_light find v(TOPN) at=74229.30n
meas tran p_u4_light find v(TOPP) at=74379.30n
meas tran n_u4_heavy find v(TOPN) at=74379.30n
meas tran p_u2_heavy find v(TOPP) at=74629.30n
meas tran n_u2_light find v(TOPN) at=74629.30n
meas tran p_u2_light find v(TOPP) at=74779.30n
meas tran n_u2_heavy find v(TOPN) at=74779.30n
meas tran p_u1a_heavy find v(TOPP) at=75029.30n
meas tran n_u1a_light find v(TOPN) at=75029.30n
meas tran p_u1a_light find v(TOPP) at=75179.30n
meas tran n_u1a_heavy find v(TOPN) at=75179.30n
meas tran p_u1b_before find v(TOPP) at=75429.30n
meas tran n_u1b_before find v(TOPN) at=75429.30n
meas tran p_u1b_after find v(TOPP) at=75579.30n
meas tran n_u1b_after find v(TOPN) at=75579.30n
let p_step = abs(p_u1b_after - p_u1b_before)
let p_u1b = 1
let p_u1a = p_u1b + (p_u1a_heavy - p_u1a_light) / p_step
let p_u2 = p_u1a + p_u1b + (p_u2_heavy - p_u2_light) / p_step
let p_u4 = p_u2 + p_u1a + p_u1b + (p_u4_heavy - p_u4_light) / p_step
let p_u8 = p_u4 + p_u2 + p_u1a + p_u1b + (p_u8_heavy - p_u8_light) / p_step
let p_u16 = p_u8 + p_u4 + p_u2 + p_u1a + p_u1b + (p_u16_heavy - p_u16_light) / p_step
let p_u32 = p_u16 + p_u8 + p_u4 + p_u2 + p_u1a + p_u1b + (p_u32_heavy - p_u32_light) / p_step
let total_p = p_u32 + p_u16 + p_u8 + p_u4 + p_u2 + p_u1a + p_u1b
let n_step = abs(n_u1b_after - n_u1b_before)
let n_u1b = 1
let n_u1a = n_u1b + (n_u1a_heavy - n_u1a_light) / n_step
let n_u2 = n_u1a + n_u1b + (n_u2_heavy - n_u2_light) / n_step
let n_u4 = n_u2 + n_u1a + n_u1b + (n_u4_heavy - n_u4_light) / n_step
let n_u8 = n_u4 + n_u2 + n_u1a + n_u1b + (n_u8_heavy - n_u8_light) / n_step
let n_u16 = n_u8 + n_u4 + n_u2 + n_u1a + n_u1b + (n_u16_heavy - n_u16_light) / n_step
let n_u32 = n_u16 + n_u8 + n_u4 + n_u2 + n_u1a + n_u1b + (n_u32_heavy - n_u32_light) / n_step
let total_n = n_u32 + n_u16 + n_u8 + n_u4 + n_u2 + n_u1a + n_u1b
let weight_p_u32 = 64 * p_u32 / total_p
let weight_n_u32 = 64 * n_u32 / total_n
let weight_p_u1b = 64 / total_p
echo "weights in units: u32 P $&weight_p_u32, u32 N $&weight_n_u32, u1b P $&weight_p_u1b"

* Find each held value where the two trials cross zero
meas tran source_0 find source at=2000.05n
meas tran before_0 find source at=1999.05n
meas tran after_0 find source at=2001.05n
meas tran first_0 find diff at=2302.55n
meas tran second_0 find diff at=2615.05n
let fraction_0 = first_0 / (first_0 - second_0)
let held_0 = 1.5 * ((p_u32 + p_u16 + p_u8 + p_u2 + p_u1a + fraction_0 * p_u1b) / total_p - (n_u4 + n_u1a) / total_n)
let error_0 = held_0 - source_0
let slope_0 = (after_0 - before_0) / 2n
meas tran source_1 find source at=7000.05n
meas tran before_1 find source at=6999.05n
meas tran after_1 find source at=7001.05n
meas tran first_1 find diff at=7302.55n
meas tran second_1 find diff at=7615.05n
let fraction_1 = first_1 / (first_1 - second_1)
let held_1 = 1.5 * ((p_u4 + p_u2 + fraction_1 * p_u1b) / total_p - (n_u32 + n_u16 + n_u8 + n_u1a) / total_n)
let error_1 = held_1 - source_1
let slope_1 = (after_1 - before_1) / 2n
meas tran source_2 find source at=12000.05n
meas tran before_2 find source at=11999.05n
meas tran after_2 find source at=12001.05n
meas tran first_2 find diff at=12302.55n
meas tran second_2 find diff at=12615.05n
let fraction_2 = first_2 / (first_2 - second_2)
let held_2 = 1.5 * ((p_u32 + p_u16 + p_u4 + p_u1a + fraction_2 * p_u1b) / total_p - (n_u8 + n_u2) / total_n)
let error_2 = held_2 - source_2
let slope_2 = (after_2 - before_2) / 2n
meas tran source_3 find source at=17000.05n
meas tran before_3 find source at=16999.05n
meas tran after_3 find source at=17001.05n
meas tran first_3 find diff at=17302.55n
meas tran second_3 find diff at=17615.05n
let fraction_3 = first_3 / (first_3 - second_3)
let held_3 = 1.5 * ((p_u8 + p_u4 + p_u2 + fraction_3 * p_u1b) / total_p - (n_u32 + n_u16 + n_u1a) / total_n)
let error_3 = held_3 - source_3
let slope_3 = (after_3 - before_3) / 2n
meas tran source_4 find source at=22000.05n
meas tran before_4 find source at=21999.05n
meas tran after_4 find source at=22001.05n
meas tran first_4 find diff at=22302.55n
meas tran second_4 find diff at=22615.05n
let fraction_4 = first_4 / (first_4 - second_4)
let held_4 = 1.5 * ((p_u32 + p_u8 + p_u4 + fraction_4 * p_u1b) / total_p - (n_u16 + n_u4) / total_n)
let error_4 = held_4 - source_4
let slope_4 = (after_4 - before_4) / 2n
meas tran source_5 find source at=27000.05n
meas tran before_5 find source at=26999.05n
meas tran after_5 find source at=27001.05n
meas tran first_5 find diff at=27302.55n
meas tran second_5 find diff at=27615.05n
let fraction_5 = first_5 / (first_5 - second_5)
let held_5 = 1.5 * ((p_u16 + p_u8 + p_u1a + fraction_5 * p_u1b) / total_p - (n_u32 + n_u4 + n_u2 + n_u1a) / total_n)
let error_5 = held_5 - source_5
let slope_5 = (after_5 - before_5) / 2n
meas tran source_6 find source at=32000.05n
meas tran before_6 find source at=31999.05n
meas tran after_6 find source at=32001.05n
meas tran first_6 find diff at=32302.55n
meas tran second_6 find diff at=32615.05n
let fraction_6 = first_6 / (first_6 - second_6)
let held_6 = 1.5 * ((p_u32 + fraction_6 * p_u1b) / total_p - (n_u16 + n_u8 + n_u4 + n_u2 + n_u1a) / total_n)
let error_6 = held_6 - source_6
let slope_6 = (after_6 - before_6) / 2n
meas tran source_7 find source at=37000.05n
meas tran before_7 find source at=36999.05n
meas tran after_7 find source at=37001.05n
meas tran first_7 find diff at=37302.55n
meas tran second_7 find diff at=37615.05n
let fraction_7 = first_7 / (first_7 - second_7)
let held_7 = 1.5 * ((p_u32 + p_u4 + p_u1a + fraction_7 * p_u1b) / total_p - (n_u16 + n_u8 + n_u2 + n_u1a) / total_n)
let error_7 = held_7 - source_7
let slope_7 = (after_7 - before_7) / 2n
meas tran source_8 find source at=42000.05n
meas tran before_8 find source at=41999.05n
meas tran after_8 find source at=42001.05n
meas tran first_8 find diff at=42302.55n
meas tran second_8 find diff at=42615.05n
let fraction_8 = first_8 / (first_8 - second_8)
let held_8 = 1.5 * ((p_u16 + p_u4 + p_u1a + fraction_8 * p_u1b) / total_p - (n_u32 + n_u8 + n_u2 + n_u1a) / total_n)
let error_8 = held_8 - source_8
let slope_8 = (after_8 - before_8) / 2n
meas tran source_9 find source at=47000.05n
meas tran before_9 find source at=46999.05n
meas tran after_9 find source at=47001.05n
meas tran first_9 find diff at=47302.55n
meas tran second_9 find diff at=47615.05n
let fraction_9 = first_9 / (first_9 - second_9)
let held_9 = 1.5 * ((p_u32 + p_u16 + fraction_9 * p_u1b) / total_p - (n_u16) / total_n)
let error_9 = held_9 - source_9
let slope_9 = (after_9 - before_9) / 2n
meas tran source_10 find source at=52000.05n
meas tran before_10 find source at=51999.05n
meas tran after_10 find source at=52001.05n
meas tran first_10 find diff at=52302.55n
meas tran second_10 find diff at=52615.05n
let fraction_10 = first_10 / (first_10 - second_10)
let held_10 = 1.5 * ((p_u8 + p_u2 + p_u1a + fraction_10 * p_u1b) / total_p - (n_u32 + n_u16 + n_u4 + n_u1a) / total_n)
let error_10 = held_10 - source_10
let slope_10 = (after_10 - before_10) / 2n
meas tran source_11 find source at=57000.05n
meas tran before_11 find source at=56999.05n
meas tran after_11 find source at=57001.05n
meas tran first_11 find diff at=57302.55n
meas tran second_11 find diff at=57615.05n
let fraction_11 = first_11 / (first_11 - second_11)
let held_11 = 1.5 * ((p_u32 + p_u16 + p_u8 + fraction_11 * p_u1b) / total_p - (n_u8) / total_n)
let error_11 = held_11 - source_11
let slope_11 = (after_11 - before_11) / 2n
meas tran source_12 find source at=62000.05n
meas tran before_12 find source at=61999.05n
meas tran after_12 find source at=62001.05n
meas tran first_12 find diff at=62302.55n
meas tran second_12 find diff at=62615.05n
let fraction_12 = first_12 / (first_12 - second_12)
let held_12 = 1.5 * ((p_u4 + p_u1a + fraction_12 * p_u1b) / total_p - (n_u32 + n_u16 + n_u8 + n_u2 + n_u1a) / total_n)
let error_12 = held_12 - source_12
let slope_12 = (after_12 - before_12) / 2n
meas tran source_13 find source at=67000.05n
meas tran before_13 find source at=66999.05n
meas tran after_13 find source at=67001.05n
meas tran first_13 find diff at=67302.55n
meas tran second_13 find diff at=67615.05n
let fraction_13 = first_13 / (first_13 - second_13)
let held_13 = 1.5 * ((p_u32 + p_u16 + p_u8 + p_u4 + fraction_13 * p_u1b) / total_p - (n_u4) / total_n)
let error_13 = held_13 - source_13
let slope_13 = (after_13 - before_13) / 2n
meas tran source_14 find source at=72000.05n
meas tran before_14 find source at=71999.05n
meas tran after_14 find source at=72001.05n
meas tran first_14 find diff at=72302.55n
meas tran second_14 find diff at=72615.05n
let fraction_14 = first_14 / (first_14 - second_14)
let held_14 = 1.5 * ((p_u2 + p_u1a + fraction_14 * p_u1b) / total_p - (n_u32 + n_u16 + n_u8 + n_u4) / total_n)
let error_14 = held_14 - source_14
let slope_14 = (after_14 - before_14) / 2n

* Fit the linear lag of the track RC
* The frames cover the whole period with slopes of both signs, so the fit leaves the offset in the error.
let lag = -(error_0 * slope_0 + error_1 * slope_1 + error_2 * slope_2 + error_3 * slope_3 + error_4 * slope_4 + error_5 * slope_5 + error_6 * slope_6 + error_7 * slope_7 + error_8 * slope_8 + error_9 * slope_9 + error_10 * slope_10 + error_11 * slope_11 + error_12 * slope_12 + error_13 * slope_13 + error_14 * slope_14) / (slope_0 * slope_0 + slope_1 * slope_1 + slope_2 * slope_2 + slope_3 * slope_3 + slope_4 * slope_4 + slope_5 * slope_5 + slope_6 * slope_6 + slope_7 * slope_7 + slope_8 * slope_8 + slope_9 * slope_9 + slope_10 * slope_10 + slope_11 * slope_11 + slope_12 * slope_12 + slope_13 * slope_13 + slope_14 * slope_14)
let worst = 0
let residual = (error_0 + lag * slope_0) / 0.00292969
echo "frame 0: source $&source_0 V, held $&held_0 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_1 + lag * slope_1) / 0.00292969
echo "frame 1: source $&source_1 V, held $&held_1 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_2 + lag * slope_2) / 0.00292969
echo "frame 2: source $&source_2 V, held $&held_2 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_3 + lag * slope_3) / 0.00292969
echo "frame 3: source $&source_3 V, held $&held_3 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_4 + lag * slope_4) / 0.00292969
echo "frame 4: source $&source_4 V, held $&held_4 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_5 + lag * slope_5) / 0.00292969
echo "frame 5: source $&source_5 V, held $&held_5 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_6 + lag * slope_6) / 0.00292969
echo "frame 6: source $&source_6 V, held $&held_6 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_7 + lag * slope_7) / 0.00292969
echo "frame 7: source $&source_7 V, held $&held_7 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_8 + lag * slope_8) / 0.00292969
echo "frame 8: source $&source_8 V, held $&held_8 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_9 + lag * slope_9) / 0.00292969
echo "frame 9: source $&source_9 V, held $&held_9 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_10 + lag * slope_10) / 0.00292969
echo "frame 10: source $&source_10 V, held $&held_10 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_11 + lag * slope_11) / 0.00292969
echo "frame 11: source $&source_11 V, held $&held_11 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_12 + lag * slope_12) / 0.00292969
echo "frame 12: source $&source_12 V, held $&held_12 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_13 + lag * slope_13) / 0.00292969
echo "frame 13: source $&source_13 V, held $&held_13 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let residual = (error_14 + lag * slope_14) / 0.00292969
echo "frame 14: source $&source_14 V, held $&held_14 V, error after lag $&residual LSB"
if abs(residual) > worst
  let worst = abs(residual)
end
let lag_ns = lag * 1e9
let input_khz = 93.3333
echo "input_khz = $&input_khz"
echo "lag_ns = $&lag_ns"
echo "error_lsb = $&worst"
.endc
.end
