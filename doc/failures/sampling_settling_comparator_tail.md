# Half-scale step settles slowly through the comparator input

The dac_settling bench measured 57 ns at tt and 69 ns at ss_hot against the 60 ns limit. With the comparator replaced by 30 fF on each top plate (a diagnostic run only), the same step settles in 5.8 ns at ss_hot, so the unit drivers, the array and the reference do not set the time.

The step moves TOPP up and TOPN down by about 0.64 V. At ss_hot the tail node of the preamp is pushed from 0.12 V to 0.61 V by the gate capacitance of the input pair and returns with a time constant of about 25 ns on its small tail current. While it returns, the top plates drift by about 21 mV through the same gate capacitance, against a tolerance of 1.24 mV. The fix belongs to the comparator input stage (less input gate area, more tail current, or an input that recovers faster from a large step). Until the comparator changes, the row misses at ss_hot.
