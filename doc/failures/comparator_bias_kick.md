# The preamp tail kicked its own bias

The dac_settling bench gave 13.0 ns at ss_hot but 34.9 ns at tt, and 24 to 33 ns at ff. At tt the differential error of the half-scale step reached -0.66 LSB 17 ns after the step and then decayed with a time constant of about 35 ns, while VREFP, the LSB plates and tap 8 had long settled.

A trial that flips the preamp's input pair moves its tail node by about 0.4 V, because the tail follows the higher input. The tail device's gate-drain charge kicked NBIAS up by 6.5 mV at tt. NBIAS is held only by the 1 um reference diode, whose 1/gm with the 300 fF of the tail and diode gates gives back the kick over about 35 ns. While NBIAS recovers, the tail current and hence the tail voltage drift by about 17 mV, and the conducting input device carries that drift onto its floating top plate through its gate capacitance. At the ss corners the slow term had the opposite sign to the fast settling, so it shortened the figure there (13.0 ns at ss_hot) instead of lengthening it.

NBIAS now has a 1 pF MIM capacitor to VSS, the leaf bias_decap beside comparator_bias, which cuts the kick to about a quarter. In the runs of `signoff sim signoff/sortdac.toml dac_settling` with the extracted array and comparator, the step settles in 9.9 ns at tt (residual slow term -0.22 LSB at its peak), 5.7 ns at ff_cold, 6.5 ns at ff_hot, 15.4 ns at ss_cold and 17.1 ns at ss_hot. The ss figures rose by about 3 to 4 ns because the slow term no longer offsets the fast settling there. Every corner is now held as a project row, dac_settling_corners.
