# Preamp tail in triode

## Failure

With both inputs at 0.75 V, the preamp tail (nfet_01v8, W=16 L=2) had 49 mV across it at ss_cold, 75 mV at tt and 103 mV at ff_hot. Its saturation voltage was 104 to 166 mV, so it worked as a resistor and its current followed VCM - VGS of the pair. At ss_cold it carried 2.8, 5.8, 9.3, 12.2 and 13.9 uA for a top-plate common mode of 0.65 to 0.85 V in 50 mV steps, and the output common mode moved from 1.47 to 0.91 V. No bench moved the common mode, so every row passed.

## Attempts

A tail that keeps 50 mV above saturation at a 0.65 V common mode needs the pair's VGS below about 0.54 V at ss_cold, even with a wide tail (W=64 L=2, saturation voltage about 60 mV).

| Pair | VGS at ss_cold, 6.5 uA | Tail margin at ss_cold, 0.65 V | Input capacitance at tt |
|---|---|---|---|
| nfet_01v8 W=5 L=0.5 (the first cut) | 0.73 V | -92 mV | 27 fF |
| nfet_01v8_lvt W=5 L=0.5 | 0.62 V | -9 mV | 30 fF |
| nfet_01v8_lvt W=10 L=0.5 | 0.58 V | 18 mV | 61 fF |

The lvt rows use the wide tail, and the input capacitance is the differential one at 1 MHz with the Miller part, at a 0.75 V common mode. The low-VT device falls short, and widening it only adds Miller capacitance on the top plates. Its mismatch constant is also 1.6 times that of nfet_01v8 (5.5 against 3.4 mV um).

## Fix

The pair is the native nfet_05v0_nvt at W=5 L=2.5, which needs a VGS of only 0.30 to 0.37 V over the corners. Its mismatch constant is 6 mV um, so the longer gate keeps the pair near 3 mV sigma, and its input capacitance is 30 fF. The tail is nfet_01v8 W=8 L=4 at about 6.5 uA at tt, fed from a reference diode of W=1 L=4 and 1.8 MOhm, and the loads are about 210 kOhm. The tail now stays 172 to 356 mV above its saturation voltage at every corner from 0.65 to 0.85 V. The output common mode moves by under 10 mV over that range (a common-mode gain of about -0.04, against -3.3 before), and the differential gain is 8.9 to 12.3 over the corners.

| Row | Before | After |
|---|---|---|
| comparator_noise, worst corner | 242 uV (ff_hot) | 228 uV (ff_hot) |
| comparator_offset, 30 samples at tt | 2.67 mV | 2.76 mV |
| comparator_decision at ss_cold | 0.64 ns | 0.68 ns |
| dac_settling at ss_hot | 21.8 ns | 13.0 ns |

Both noise figures come from the estimate described in the note on the StrongARM noise share, so they differ from the 247 uV printed by the earlier estimate. The settling figure needed an output clamp and a longer tail (see the note on overload and the half-scale step). The rows comparator_tail_headroom, comparator_noise_common_mode and comparator_decision_common_mode hold the common-mode range.
