# Preamp gain and input capacitance

## Failure

The first preamp (input pair W=4 L=0.75, 90 kOhm loads) had a gain of 5.2 instead of about 10, because the pair was only in moderate inversion at 4 uA a side. A second cut (W=8 L=0.5, 120 kOhm) reached 8.8, and with the StrongARM's share divided by that gain the noise estimate was 256 uV at tt, just over the 250 uV design target. Widening the pair to W=10 L=0.6 met the gain but put 42 fF on each top plate, nearly the whole 45 fF allowed for all top-plate parasitics.

## Fix

The pair is W=5 L=0.5, which keeps it in weak inversion and puts about 19 fF on each input. The loads are 210 kOhm, which gives a gain of 11 to 14 over the corners with the output common mode near 1.1 V at tt. The StrongARM input pair was widened to W=4 to lower its integration noise. The estimate is now 196 to 217 uV over the five corners and offset sigma is 2.6 mV at tt.

The tail device was later doubled (W = 16, about 13 uA at tt) and the loads halved (L = 95, about 95 kOhm, gain 10.6 at tt), because the slow recovery of the tail node from a half-scale step held up the DAC settling (see the note on settling through the comparator input). The estimate is now 225 to 247 uV at tt, ss_hot and ff_hot, and offset sigma is 2.7 mV at tt.

These sizes left the tail in triode, because the pair needed about 0.7 V of VGS at ss_cold. The pair, tail, loads and bias were changed again, and the note Preamp tail in triode gives the present sizes and figures.
