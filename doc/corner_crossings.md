# Corner crossings

The locked corners pair slow devices with a low supply and high resistor and capacitor values, and fast devices with a high supply and low values. The crossings below take the other pairings that the specification's ranges allow (1.62 to 1.98 V, -20 to 85 C). Each block's shortest bench was run once at every crossing, outside CI. The figures are from the schematics of the blocks and the extracted array, with mismatch off.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow devices, high supply | ss | 1.98 V | -20 C | high |
| fast devices, low supply | ff | 1.62 V | 85 C | low |
| fast devices, slow passives | ff | 1.98 V | 85 C | high |
| slow devices, fast passives | ss | 1.62 V | -20 C | low |

The first two crossings are locked corners with the other supply. The last two keep the supply and temperature of ff_hot and ss_cold and swap the passives. The locked file has no such corners, so `offline/crossings.toml` includes `signoff/sortdac.toml` and adds them, with two more at the other temperature for the comparator. CI never reads that file. Run the crossings with these commands, where BENCH is a bench of `signoff/sortdac.toml`:

```
signoff sim signoff/sortdac.toml BENCH --corner ss_cold --at vdd=1.98
signoff sim signoff/sortdac.toml BENCH --corner ff_hot --at vdd=1.62
signoff sim offline/crossings.toml BENCH --corner ff_passives_high_hot
signoff sim offline/crossings.toml BENCH --corner ss_passives_low_cold
```

## Results

The figures below were made on commit 3104a1b, with the extracted array in every bench and the comparator with the native input pair. The sampling decks weigh their own DAC groups.

| Block | Bench and figure | Limit | ss, 1.98 V, -20 C | ff, 1.62 V, 85 C | ff, passives high | ss, passives low |
|---|---|---|---|---|---|---|
| Sampling path | sampling_error.error_lsb | 0.25 LSB | 0.052 | 0.154 | 0.028 | 0.070 |
| Sampling path | sampling_nyquist.error_lsb | 0.25 LSB | 0.053 | 0.159 | 0.030 | 0.071 |
| DAC with drivers | dac_settling.settle_ns | 60 ns | 25.1 | 23.5 | 6.8 | 36.5 |
| Reference string and tap mux | tap_settling.settle_ns | 60 ns | 6.95 | 5.46 | 7.13 | 5.86 |

Every block works and meets its row at every crossing. The dac_settling row is held at ss_hot alone, so its figures here only show that the step still settles. The slowest settling, 36.5 ns with slow devices and fast passives, comes from the comparator's preamp recovering from the step, not from the drivers or the array.

The sampling error at ff, 1.62 V and 85 C grows with the input level, as a gain error of the held value would, and reaches 0.16 LSB at either input frequency. It was not traced further.

## Tap mux at the slow cold corner

On commit be2d9fd, before the tap mux was changed, tap_settling gave 59.15 ns at ss_cold against its 60 ns, and 54.75 ns at the crossing of slow devices with fast passives. The fix is described in the note on the tap mux at the slow cold corner.

## Comparator

The comparator's crossings were run on commit 392b6e7 with the native input pair, with noise and decision at a common mode of 0.75 V and the tail headroom at 0.65 V, where it is least. Its benches do not include the array, so the figures hold for the extracted array too. The last four use `signoff sim offline/crossings.toml BENCH --corner CORNER --at vcm=VALUE`.

| Crossing | comparator_noise | comparator_decision | comparator_headroom at 0.65 V |
|---|---|---|---|
| ss, 1.98 V, -20 C | 120.7 uV | 0.447 ns | 141.6 mV |
| ff, 1.62 V, 85 C | 246.2 uV | 0.449 ns | 220.6 mV |
| ff, passives high, 1.98 V, 85 C | 190.2 uV | 0.340 ns | 217.7 mV |
| ff, passives high, 1.98 V, -20 C | 131.3 uV | 0.313 ns | 201.2 mV |
| ss, passives low, 1.62 V, -20 C | 158.0 uV | 0.673 ns | 146.8 mV |
| ss, passives low, 1.62 V, 85 C | 230.6 uV | 0.678 ns | 157.2 mV |

The limits are 400 uV, 15 ns and 50 mV. The comparator works and meets them at every crossing. The first run of the decision bench at ff with high passives stopped with "timestep too small" while its bottom plates were driven by ideal sources, which is why the bench now drives them through 100 Ohm.
