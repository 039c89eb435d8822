Sampling error with an input near fs/2
* Written by tools/nyquist_deck.py

* Feed the supply and the reference
vsupply supply 0 {vdd}
rsupply supply VDD 1
csupply VDD 0 1n
vreference reference 0 1.5
rreference reference VREFP 50
creference VREFP 0 100p

* Decouple the reference on chip, as the converter top does
xdecap VREFP 0 0 ref_decap

* Drive a -1 dBFS sine of 7 cycles in 15 frames (93.3333 kHz) through the source resistance
* The sampling instants step by 168.000 degrees from 73.6 degrees, so they cover the whole period.
vinp inp_source 0 SIN(0.75 0.668438 93333.333333 0 0 6.3983)
rinp inp_source VINP 1k
vinn inn_source 0 SIN(0.75 -0.668438 93333.333333 0 0 6.3983)
rinn inn_source VINN 1k

* Stand in for the logic's bridge outputs, with 100 ps edges
* Each frame holds a trial just below the input from the fall of SAMPLE, and one more P unit from the next
* clock edge brackets the input from above.
vsample SAMPLE 0 PWL(0 0 437.50n 0 437.60n {vdd} 2156.25n {vdd} 2156.35n 0 5437.50n 0 5437.60n {vdd} 7156.25n {vdd} 7156.35n 0 10437.50n 0 10437.60n {vdd} 12156.25n {vdd} 12156.35n 0 15437.50n 0 15437.60n {vdd} 17156.25n {vdd} 17156.35n 0 20437.50n 0 20437.60n {vdd} 22156.25n {vdd} 22156.35n 0 25437.50n 0 25437.60n {vdd} 27156.25n {vdd} 27156.35n 0 30437.50n 0 30437.60n {vdd} 32156.25n {vdd} 32156.35n 0 35437.50n 0 35437.60n {vdd} 37156.25n {vdd} 37156.35n 0 40437.50n 0 40437.60n {vdd} 42156.25n {vdd} 42156.35n 0 45437.50n 0 45437.60n {vdd} 47156.25n {vdd} 47156.35n 0 50437.50n 0 50437.60n {vdd} 52156.25n {vdd} 52156.35n 0 55437.50n 0 55437.60n {vdd} 57156.25n {vdd} 57156.35n 0 60437.50n 0 60437.60n {vdd} 62156.25n {vdd} 62156.35n 0 65437.50n 0 65437.60n {vdd} 67156.25n {vdd} 67156.35n 0 70437.50n 0 70437.60n {vdd} 72156.25n {vdd} 72156.35n 0)
vtopen TOPEN 0 PWL(0 0 437.50n 0 437.60n {vdd} 2000.00n {vdd} 2000.10n 0 5437.50n 0 5437.60n {vdd} 7000.00n {vdd} 7000.10n 0 10437.50n 0 10437.60n {vdd} 12000.00n {vdd} 12000.10n 0 15437.50n 0 15437.60n {vdd} 17000.00n {vdd} 17000.10n 0 20437.50n 0 20437.60n {vdd} 22000.00n {vdd} 22000.10n 0 25437.50n 0 25437.60n {vdd} 27000.00n {vdd} 27000.10n 0 30437.50n 0 30437.60n {vdd} 32000.00n {vdd} 32000.10n 0 35437.50n 0 35437.60n {vdd} 37000.00n {vdd} 37000.10n 0 40437.50n 0 40437.60n {vdd} 42000.00n {vdd} 42000.10n 0 45437.50n 0 45437.60n {vdd} 47000.00n {vdd} 47000.10n 0 50437.50n 0 50437.60n {vdd} 52000.00n {vdd} 52000.10n 0 55437.50n 0 55437.60n {vdd} 57000.00n {vdd} 57000.10n 0 60437.50n 0 60437.60n {vdd} 62000.00n {vdd} 62000.10n 0 65437.50n 0 65437.60n {vdd} 67000.00n {vdd} 67000.10n 0 70437.50n 0 70437.60n {vdd} 72000.00n {vdd} 72000.10n 0)
vuppu32 up_p_u32 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0)
vuppu16 up_p_u16 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0)
vuppu8 up_p_u8 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0)
vuppu4 up_p_u4 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0)
vuppu2 up_p_u2 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 72156.25n 0 72156.35n {vdd})
vuppu1a up_p_u1a 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd})
vuppu1b up_p_u1b 0 PWL(0 0 2468.75n 0 2468.85n {vdd} 5437.50n {vdd} 5437.60n 0 7468.75n 0 7468.85n {vdd} 10437.50n {vdd} 10437.60n 0 12468.75n 0 12468.85n {vdd} 15437.50n {vdd} 15437.60n 0 17468.75n 0 17468.85n {vdd} 20437.50n {vdd} 20437.60n 0 22468.75n 0 22468.85n {vdd} 25437.50n {vdd} 25437.60n 0 27468.75n 0 27468.85n {vdd} 30437.50n {vdd} 30437.60n 0 32468.75n 0 32468.85n {vdd} 35437.50n {vdd} 35437.60n 0 37468.75n 0 37468.85n {vdd} 40437.50n {vdd} 40437.60n 0 42468.75n 0 42468.85n {vdd} 45437.50n {vdd} 45437.60n 0 47468.75n 0 47468.85n {vdd} 50437.50n {vdd} 50437.60n 0 52468.75n 0 52468.85n {vdd} 55437.50n {vdd} 55437.60n 0 57468.75n 0 57468.85n {vdd} 60437.50n {vdd} 60437.60n 0 62468.75n 0 62468.85n {vdd} 65437.50n {vdd} 65437.60n 0 67468.75n 0 67468.85n {vdd} 70437.50n {vdd} 70437.60n 0 72468.75n 0 72468.85n {vdd})
vupnu32 up_n_u32 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd})
vupnu16 up_n_u16 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 47156.25n 0 47156.35n {vdd} 50437.50n {vdd} 50437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd})
vupnu8 up_n_u8 0 PWL(0 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 57156.25n 0 57156.35n {vdd} 60437.50n {vdd} 60437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0 72156.25n 0 72156.35n {vdd})
vupnu4 up_n_u4 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 22156.25n 0 22156.35n {vdd} 25437.50n {vdd} 25437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 67156.25n 0 67156.35n {vdd} 70437.50n {vdd} 70437.60n 0 72156.25n 0 72156.35n {vdd})
vupnu2 up_n_u2 0 PWL(0 0 12156.25n 0 12156.35n {vdd} 15437.50n {vdd} 15437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0)
vupnu1a up_n_u1a 0 PWL(0 0 2156.25n 0 2156.35n {vdd} 5437.50n {vdd} 5437.60n 0 7156.25n 0 7156.35n {vdd} 10437.50n {vdd} 10437.60n 0 17156.25n 0 17156.35n {vdd} 20437.50n {vdd} 20437.60n 0 27156.25n 0 27156.35n {vdd} 30437.50n {vdd} 30437.60n 0 32156.25n 0 32156.35n {vdd} 35437.50n {vdd} 35437.60n 0 37156.25n 0 37156.35n {vdd} 40437.50n {vdd} 40437.60n 0 42156.25n 0 42156.35n {vdd} 45437.50n {vdd} 45437.60n 0 52156.25n 0 52156.35n {vdd} 55437.50n {vdd} 55437.60n 0 62156.25n 0 62156.35n {vdd} 65437.50n {vdd} 65437.60n 0)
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
tran 5n 72.7813u
let diff = v(TOPP) - v(TOPN)
let source = v(inp_source) - v(inn_source)

* List each frame's lower trial in units, P minus N
compose trial_units values 54 (-51) 43 (-35) 24 (-14) 1 10 (-22) 32 (-42) 48 (-54) 56 (-57)

* Find each held value where the two trials cross zero, then fit the linear lag of the track RC
* The frames cover the period with slopes of both signs, so the fit leaves the offset in the error.
let error_slope = 0
let slope_slope = 0
let pass = 0
let worst = 0
while pass < 2
  let frame = 0
  while frame < 15
    let instant = 2000.05n + 5000n * frame
    let before = instant - 1n
    let after = instant + 1n
    let first_read = instant + 302.5n
    let second_read = instant + 615n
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
let input_khz = 93.3333
echo "input_khz = $&input_khz"
echo "lag_ns = $&lag_ns"
echo "error_lsb = $&worst"
.endc
.end
