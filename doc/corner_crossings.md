# Corner crossings

The locked corners pair slow devices with a low supply and high resistor and capacitor values, and fast devices with a high supply and low values. The crossings below take the other pairings that the specification's ranges allow (1.62 to 1.98 V, -20 to 85 C). Each block's shortest bench was run once at every crossing, outside CI. The figures are from the schematic with mismatch off.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow devices, high supply | ss | 1.98 V | -20 C | high |
| fast devices, low supply | ff | 1.62 V | 85 C | low |
| fast devices, slow passives | ff | 1.98 V | 85 C | high |
| slow devices, fast passives | ss | 1.62 V | -20 C | low |

The first two crossings are locked corners with the other supply. The last two keep the supply and temperature of ff_hot and ss_cold and swap the passives. The kit has no such corner in the locked file, so offline/crossings.toml includes signoff/sortdac.toml and adds them as ff_rc_high and ss_rc_low. CI never reads that file. Run the crossings with these commands, where BENCH is sampling_error, dac_settling or tap_settling:

```
signoff sim signoff/sortdac.toml BENCH --corner ss_cold --at vdd=1.98
signoff sim signoff/sortdac.toml BENCH --corner ff_hot --at vdd=1.62
signoff sim offline/crossings.toml BENCH --corner ff_rc_high
signoff sim offline/crossings.toml BENCH --corner ss_rc_low
```

## Results

The figures below were made on commit be1a012, with the comparator of that commit. The sampling_error and dac_settling figures depend on the comparator, so they hold only for that design.

| Block | Bench and figure | Limit | ss, 1.98 V, -20 C | ff, 1.62 V, 85 C | ff, passives high | ss, passives low | CPU a run |
|---|---|---|---|---|---|---|---|
| Sampling path | sampling_error.error_lsb | 0.25 LSB | 0.056 | 0.158 | 0.029 | 0.073 | 104 to 126 s |
| DAC with drivers | dac_settling.settle_ns | 60 ns | 16.16 | 10.30 | 32.71 | 32.68 | 20 to 24 s |
| Reference string and tap mux | tap_settling.settle_ns | 60 ns | 6.57 | 5.13 | 6.74 | 5.48 | 24 to 25 s |

Every block works and meets its row at every crossing. The dac_settling row is held at ss_hot alone. The figures here only show that the block still settles.

The settling of dac_settling at the two crossings of the passives is set by the comparator, not by the DAC. In a diagnostic copy of the same runs with the comparator replaced by 30 fF on each top plate, the step settled in 4.33 ns (passives high) and 4.77 ns (passives low). The slow tail is the recovery of the preamp's tail node after the step, which is described in the note on the half-scale step through the comparator input.

The sampling error at ff, 1.62 V and 85 C grows with the input level (0.058 LSB at 0.79 V differential and 0.158 LSB at 1.34 V), as a gain error of the held value would. The input near fs/2 gives 0.162 LSB there (sampling_nyquist, 126 s), against 0.062 LSB at ss_cold.

## Tap mux at the slow cold corner

On commit be2d9fd, before the tap mux was changed, tap_settling gave 59.15 ns at ss_cold against its 60 ns, and 54.75 ns at the crossing of slow devices with fast passives. The other crossings gave 8.62 ns (ss, 1.98 V), 5.34 ns (ff, 1.62 V) and 7.02 ns (ff, passives high). The fix is described in the note on the tap mux at the slow cold corner. On commit be1a012 the row gives these figures at the locked corners:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tap_settling.settle_ns | 5.87 | 7.42 | 7.82 | 4.35 | 4.69 |

## Comparator

This section is filled from the comparator's own runs at the same crossings.
