# LSB unit of the drawn array carried extra top-plate metal

The conversion row on the extracted array returned 855 for the 854 input at ff_hot and ff_cold, where the schematic had given every code exactly. The two metal4 bars that join the halves of the top-plate grid met over the LSB unit, so its plate had 0.34 fF to TOP where the MSB plates have 0.22 to 0.25 fF. The LSB unit was 3.4 % heavier than a mean MSB unit, so the 16 tap steps spanned about 16.5 LSB and the code at the top of each 16-code span sat about half an LSB high.

The bars now stop at the column gaps beside the LSB unit, the halves meet over the free halves of the centre-column dummies just below and above it, and the LSB unit reaches the grid by the same stub as an MSB unit. Its plate now has 0.28 fF to TOP, 1.6 % of a unit above the mean MSB unit. ff_hot converts exactly, and ff_cold still returns 855 for 854, within the 2 LSB of the row. That bench's order is the project's own made-up unit set, not the measured values of this array, so the wiring spread of the MSB units is not sorted out there.

The model's code-density run (`make linearity`, ff_hot, block parameters of two mismatch samples) still shows the remaining excess. Its LSB unit ratio, measured by charge sharing, is about 1 % above the mean MSB unit, and the INL is a sawtooth of 16 codes with a DNL of about -0.4 LSB at every step of the MSB code, in sorted and in fixed order alike. Removing it needs the LSB unit's top-plate stub to match an MSB unit's exactly, or a plate trimmed by the difference, and has not been done.
