# Reference pins

The converter takes its 1.5 V reference between VREFP and VREFN from outside. On chip, ref_decap places 25 pF of thin-oxide NMOS across the two pins behind about 12 Ohm of poly, so the charge of each trial comes from the chip and the bond wires only carry it back at a low rate. The resistor damps the loop of the two bond wires and the decoupling capacitor.

## What the board must provide

Drive VREFP from a 1.5 V source with at least 100 pF to ground at the package pin (the benches use 50 Ohm and 100 pF), and ground VREFN at the same point. The macro then tolerates a bond wire of up to 2 nH and 0.5 Ohm on each reference pin. A 32-unit step draws about 130 fC from VREFP, and the string draws 3.75 uA.

## Runs

Every figure below is from the schematic at tt, with mismatch off, and was made once outside CI. The bond-wire benches are copies of dac_settling and conversion in offline/, which add 2 nH and 0.5 Ohm between the 100 pF and VREFP and between VREFN and ground. The first and last commands run the benches of CI for comparison.

```
signoff sim signoff/sortdac.toml dac_settling --corner tt
signoff sim offline/reference.toml dac_settling_bond --corner tt
signoff sim offline/reference.toml conversion_bond --corner tt
signoff sim signoff/sortdac.toml conversion --corner tt
```

| Run | Commit | Half-scale settling | Reference dip | Codes of the eight inputs | CPU time |
|---|---|---|---|---|---|
| dac_settling, 100 pF at the pin | 11b135a | 13.94 ns | | | 24 s |
| dac_settling_bond, no ref_decap | 305424f | 15.42 ns | 112 mV, then 87 mV above | | 44 s |
| conversion_bond, no ref_decap | 305424f | | 412 mV | all exact | 1271 s |
| dac_settling_bond with ref_decap | 11b135a | 14.12 ns | 5.3 mV, then 13.6 mV above | | 24 s |
| conversion_bond with ref_decap | 11b135a | | 11 mV | all exact | 361 s |
| conversion with ref_decap, 100 pF at the pin | 11b135a | | | all exact | 276 s |

The reference dip is the largest drop of V(VREFP) - V(VREFN) after the step, or over the whole conversion run. In both conversion_bond runs the reference at each of the 80 decisions was within 2 uV of its value while tracking, so the codes did not depend on the decoupling. The settling did, and ref_decap brings it back to within 0.2 ns of the bench with 100 pF at the pin.
