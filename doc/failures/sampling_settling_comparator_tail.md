# Half-scale step settles slowly through the comparator input

The dac_settling bench measured 57 ns at tt and 69 ns at ss_hot against the 60 ns limit. With the comparator replaced by 30 fF on each top plate (a diagnostic run only), the same step settles in 5.8 ns at ss_hot, so the unit drivers, the array and the reference do not set the time.

The step moves TOPP up and TOPN down by about 0.64 V. At ss_hot the tail node of the preamp is pushed from 0.12 V to 0.61 V by the gate capacitance of the input pair and returns with a time constant of about 25 ns on its small tail current. While it returns, the top plates drift by about 21 mV through the same gate capacitance, against a tolerance of 1.24 mV. The preamp's tail device was doubled (W = 16, about 13 uA at tt) and its loads halved (L = 95, about 95 kOhm), which keeps the output common mode and shortens the recovery of the tail and output nodes. The gain at tt is now 10.6. The step then settled in 21.4 ns at ss_hot. The comparator's input noise rose to 247 uV at ff_hot (target 250, limit 400), its offset sigma stayed at 2.7 mV over 30 samples, and the preamp draws about 14 uW more.

This fix relied on the triode tail, whose current rose with the tail voltage. Once the tail was made a current source, the step slowed again, and the note Overload of the preamp slowed the half-scale step describes the clamp that now holds it at 13.0 ns.
