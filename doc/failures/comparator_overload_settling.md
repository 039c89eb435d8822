# Overload of the preamp slowed the half-scale step

## Failure

With the native pair and a saturated tail in place (140 kOhm loads at the time), dac_settling measured 74 ns at ss_hot against the 60 ns limit. The step puts TOPP at 1.39 V and TOPN at 0.10 V. The device on TOPP then carries the whole tail current in triode, with its channel tied to its drain, and that drain falls by the full I R (about 0.6 V) with the output time constant. The channel charge follows it, so TOPP drifted by 35 mV and returned with a time constant of about 15 ns. The earlier triode tail had hidden this, because its current rose with the tail voltage.

Lower loads and a larger current (95 kOhm, 13 uA) still gave 50 ns, and removing the output capacitor would have undone the kickback fix.

## Fix

Two native nfet_05v0_nvt devices (W=1 L=2) are connected head to tail across the preamp outputs, each with its gate on its drain. At balance they carry no current, and in overload they hold the outputs within about 0.5 V of each other, so the channel under the overloaded device moves little and settles within a few nanoseconds. With 95 kOhm loads the step then settled in 5.9 ns at ss_hot.

With the final loads of 210 kOhm the step still took 36 ns. The tail node jumps by about 0.38 V during the step and kicked NBIAS by 6.7 mV through the gate-drain capacitance of the tail (W=16 L=2 then), and NBIAS recovered with a time constant of about 40 ns. The tail is now W=8 L=4, which keeps its gate area and halves its overlap capacitance. The kick is 3.9 mV, what is left of it on the top plates stays under 0.5 mV, and the step settles in 13.0 ns at ss_hot (`signoff sim signoff/sortdac.toml dac_settling --corner ss_hot -j 2`).
