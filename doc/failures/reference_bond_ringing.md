# Reference pins rang on their bond wires

Every bench fed VREFP from 100 pF right at the pin and tied VREFN to ground, and the macro had no reference decoupling of its own. With a bond wire of 2 nH and 0.5 Ohm between the 100 pF and VREFP and another between VREFN and ground, the charge of a unit step had to come through the wires. The only capacitance on chip was the junctions of the unit drivers and the tap muxes, so the reference across the pins dipped by 112 mV and rose by 87 mV after the half-scale step of dac_settling at tt, and by 412 mV at the worst edge of the conversion bench. The ringing decays with 2L/R = 8 ns, which stretched the half-scale settling from 13.9 ns to 15.4 ns. The eight codes did not move.

The fix is ref_decap, 25 pF of thin-oxide NMOS in inversion between VREFP and VREFN behind about 12 Ohm of poly. The resistor is near sqrt(L/C) of the loop, so the loop rings out within a cycle. In scratch copies of the bench with an ideal capacitor and no resistor, 10 pF or 20 pF made the settling worse (17.5 ns and 16.0 ns), because the ring moves down to a few hundred megahertz, where the unit drivers pass it. With ref_decap the dip is 5.3 mV in dac_settling and 11 mV in the conversion bench, and the settling is 14.1 ns. The runs and their commands are in the note on the reference pins.
