# Top-plate dither

Each top plate of the converter carries one dither cell (design/dither.sch). The cell holds a small vpp capacitor whose bottom plate is switched to one of taps 8 to 11, and one MIM unit of the array's size whose bottom plate is switched to tap 8 or tap 9. The P plate's cell follows the logic's DTH_S and DTH_M selects, and the N plate's cell is tied to tap 8 for good, so both plates carry the same capacitance. With MEAS low both cells sit on tap 8, and the converter converts as it did without them.

In a measurement frame the logic steps the P cell at the hold edge, together with the UP lines. The step j (bits 3:1 of the measurement frame count) selects tap 8 + j[1:0] for the small capacitor and tap 8 + j[2] for the unit, which gives eight states across one LSB. Their exact values do not matter, because every slot is measured over the same states.

## Pins

| Pin | Direction | Function |
|---|---|---|
| TOP | inout | top plate of one side |
| T8 to T11 | inout | string taps 8 to 11 (T8 is VCM) |
| S0 to S3 | in | one-hot select of the small capacitor's tap, Sk high connects tap 8 + k |
| M0, M1 | in | one-hot select of the unit's tap, M0 for tap 8 and M1 for tap 9 |
| VDD, VSS | inout | supply |

## Devices

| Device | Size | Reason |
|---|---|---|
| CS | cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3, m3 plate tied to the bottom plate | 0.757 fF to TOP at tt, a step of 0.13 LSB a tap at every corner |
| CM | cap_mim_m3_1, W = L = 1 um | the array unit, so its tap step is half an LSB at every corner |
| CWM | 0.25 fF wire estimate | the unit's top-plate stub, as an array unit has it when drawn |
| MNS, MNM | nfet_01v8_lvt, W = 0.42 um, L = 0.15 um | transmission gates as in the tap mux, because tap 11 sits at 1.03 V |
| MPS, MPM | pfet_01v8_lvt, W = 0.42 um, L = 0.35 um | the pMOS halves of the gates |
| MIPS, MINS, MIPM, MINM | minimum inverters | the complements of the selects |

Each plate gains 3.65 fF (1.7 % of its capacitance), which the sampling decks and the converter top count. The cell draws no DC current from the string, because every bottom plate is held at one tap at a time.

## States

The dither_steps bench steps the cell through its eight states on a top plate of the array's size, with the drawn array, the string, one tap mux, the top switches and the comparator around it, and prints each state against state 0. One LSB is twice the top-plate step of the LSB unit moved by one tap, because that unit's charge goes on both plates in opposite directions. The row dither_gap holds the largest gap between neighbouring states to at most 0.15 LSB, the gap from the highest state to the lowest one of the next code included.

```
signoff sim signoff/sortdac.toml dither_steps --corner tt
```

| State j | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.1298 | 0.1261 | 0.1286 |
| 2 | 0.2598 | 0.2525 | 0.2574 |
| 3 | 0.3899 | 0.3790 | 0.3862 |
| 4 | 0.4973 | 0.4989 | 0.4966 |
| 5 | 0.6273 | 0.6251 | 0.6254 |
| 6 | 0.7574 | 0.7516 | 0.7543 |
| 7 | 0.8875 | 0.8781 | 0.8832 |
| Largest gap | 0.130 | 0.127 | 0.129 |

The figures are in LSB, from the schematic dither cell on the extracted array, commit dc3fc8f. Each run took about 8 CPU-seconds. In the CI run on commit 3c320e9 the row dither_gap gave 0.130 LSB at tt, 0.126 at ss_cold and ss_hot, and 0.129 at ff_cold and ff_hot.

## Normal conversion

With MEAS low the conversion row at tt returned every one of the eight DC codes exactly (31, 170, 341, 500, 523, 683, 854 and 992), as it did before the cells were placed. The run took 488 CPU-seconds on commit dc3fc8f, with both dither cells on transistors and the extracted leaves.

```
signoff sim signoff/sortdac.toml conversion --corner tt
```
