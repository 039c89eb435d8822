Sampling error with a moving input

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Decouple the reference on chip, as the converter top does
xdecap VREFP 0 0 ref_decap

* Drive a -1 dBFS, 10 kHz sine through the source resistance
* The phase puts the first sampling instant at 36 degrees, so the seven frames step by 18 degrees over the peak
* with slopes of both signs.
vinp inp_source 0 SIN(0.75 0.668438 10k 0 0 28.800)
rinp inp_source VINP 1k
vinn inn_source 0 SIN(0.75 -0.668438 10k 0 0 28.800)
rinn inn_source VINN 1k

* Stand in for the logic's bridge outputs, with 100 ps edges
* Each frame tracks for five clock cycles and opens the top switches. SAMPLE falls half a cycle later with a trial
* just below the input, as a converter near its final code would hold it, and one cycle later one more unit
* brackets the input from above.
vsample SAMPLE 0 PWL(0 0 437.50n 0 437.60n {vdd} 2156.25n {vdd} 2156.35n 0 5437.50n 0 5437.60n {vdd} 7156.25n {vdd} 7156.35n 0 10437.50n 0 10437.60n {vdd} 12156.25n {vdd} 12156.35n 0 15437.50n 0 15437.60n {vdd} 17156.25n {vdd} 17156.35n 0 20437.50n 0 20437.60n {vdd} 22156.25n {vdd} 22156.35n 0 25437.50n 0 25437.60n {vdd} 27156.25n {vdd} 27156.35n 0 30437.50n 0 30437.60n {vdd} 32156.25n {vdd} 32156.35n 0)
vtopen TOPEN 0 PWL(0 0 437.50n 0 437.60n {vdd} 2000.00n {vdd} 2000.10n 0 5437.50n 0 5437.60n {vdd} 7000.00n {vdd} 7000.10n 0 10437.50n 0 10437.60n {vdd} 12000.00n {vdd} 12000.10n 0 15437.50n 0 15437.60n {vdd} 17000.00n {vdd} 17000.10n 0 20437.50n 0 20437.60n {vdd} 22000.00n {vdd} 22000.10n 0 25437.50n 0 25437.60n {vdd} 27000.00n {vdd} 27000.10n 0 30437.50n 0 30437.60n {vdd} 32000.00n {vdd} 32000.10n 0)
vuppu32 up_p_u32 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd})
vuppu16 up_p_u16 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd})
vuppu8 up_p_u8 0 PWL(0 0 7468.75n 0 7468.85n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27468.75n 0 27468.85n {vdd} 30437.50n {vdd} 30437.60n 0)
vuppu4 up_p_u4 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 7468.75n {vdd} 7468.85n 0 12468.75n 0 12468.85n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22468.75n 0 22468.85n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 27468.75n {vdd} 27468.85n 0)
vuppu2 up_p_u2 0 PWL(0 0 2468.75n 0 2468.85n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 7468.75n {vdd} 7468.85n 0 12156.25n 0 12156.35n {vdd} 12468.75n {vdd} 12468.85n 0 17468.75n 0 17468.85n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 22468.75n {vdd} 22468.85n 0 27156.25n 0 27156.35n {vdd} 27468.75n {vdd} 27468.85n 0 32468.75n 0 32468.85n {vdd})
vuppu1a up_p_u1a 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 2468.75n {vdd} 2468.85n 0 7156.25n 0 7156.35n {vdd} 7468.75n {vdd} 7468.85n 0 12156.25n 0 12156.35n {vdd} 12468.75n {vdd} 12468.85n 0 17156.25n 0 17156.35n {vdd} 17468.75n {vdd} 17468.85n 0 22156.25n 0 22156.35n {vdd} 22468.75n {vdd} 22468.85n 0 27156.25n 0 27156.35n {vdd} 27468.75n {vdd} 27468.85n 0 32156.25n 0 32156.35n {vdd} 32468.75n {vdd} 32468.85n 0)
vuppu1b up_p_u1b 0 PWL(0 0)
vupnu32 up_n_u32 0 PWL(0 0)
vupnu16 up_n_u16 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 32156.25n 0 32156.35n {vdd})
vupnu8 up_n_u8 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0)
vupnu4 up_n_u4 0 PWL(0 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0)
vupnu2 up_n_u2 0 PWL(0 0)
vupnu1a up_n_u1a 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0)
vupnu1b up_n_u1b 0 PWL(0 0)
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
tran 5n 32.7813u
let diff = v(TOPP) - v(TOPN)
let source = v(inp_source) - v(inn_source)

* List each frame's lower trial in units, P minus N
compose trial_units values 33 46 54 57 54 46 33

* Find each held value where the two trials cross zero, then fit the linear lag of the track RC
* The frames straddle the peak with slopes of both signs, so the fit leaves the offset in the error.
let error_slope = 0
let slope_slope = 0
let pass = 0
let worst = 0
while pass < 2
  let frame = 0
  while frame < 7
    let instant = 2e-06 + 5e-06 * frame + 50p
    let before = instant - 1n
    let after = instant + 1n
    let first_read = instant + 3.025e-07
    let second_read = instant + 6.15e-07
    meas tran held_source find source at=$&instant
    meas tran source_before find source at=$&before
    meas tran source_after find source at=$&after
    meas tran first_diff find diff at=$&first_read
    meas tran second_diff find diff at=$&second_read
    let held = (trial_units[frame] + first_diff / (first_diff - second_diff)) * 1.5 / 64
    let error = held - held_source
    let slope = (source_after - source_before) / 2n
    if pass = 0
      let error_slope = error_slope + error * slope
      let slope_slope = slope_slope + slope * slope
    else
      let residual = (error + lag * slope) / 2.93e-3
      echo "frame $&frame: source $&held_source V, held $&held V, error after lag $&residual LSB"
      if abs(residual) > worst
        let worst = abs(residual)
      end
    end
    let frame = frame + 1
  end
  let lag = -error_slope / slope_slope
  let pass = pass + 1
end
let lag_ns = lag * 1e9
echo "lag_ns = $&lag_ns"
echo "error_lsb = $&worst"
.endc
.end
