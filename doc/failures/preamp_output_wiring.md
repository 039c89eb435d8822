# Preamp output wiring unequal

## Failure

The first drawn preamp took the pair's sources up to a tail bus above the row and ran the tail line down to M3 through the gap in the middle of the row. That gap lies between the two inner drains of the A B B A pair, which are both OUTP, so the extraction gave 1.52 fF from TAIL to OUTP and under 0.15 fF to OUTN. A step on TAIL then reaches the outputs as a differential step. The two output buses also ran on fixed tracks, and the upper one had about 0.6 fF more to VSS than the lower one. Drawing the buses the other way round moved the excess to the other output, so it came from the track and not from the devices.

## Fix

The pair's sources now drop between their gates to a tail line under the gate buses, which reaches M3 without passing any drain. The output buses swap tracks at the middle of the row (OUTP steps up on metal2 and OUTN crosses over it on metal3), so each runs half its length on each track. The extraction gives 0.14 fF from TAIL to OUTP and 0.13 fF to OUTN, and 11.8 fF of wiring on OUTP against 12.3 fF on OUTN, beside the 60 fF capacitor on each output.
