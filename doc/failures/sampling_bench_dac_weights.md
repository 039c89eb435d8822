# Sampling benches read the drawn array's unit spread as sampling error

## Failure

Once the benches simulated the extracted array, sampling_nyquist read 0.20 LSB at tt, against 0.064 LSB for the same deck on the schematic array. The error of each frame did not follow the slope of the input. The benches take the held value from the two trials that bracket it, counted in nominal units, and on the drawn array the units differ by their wiring (2.869 to 2.899 fF with mismatch off). A trial of 56 units then carries about 0.2 LSB of DAC error, which the bench took for sampling error.

A first fix weighed each group by flipping it alone after the last frame. That moved a top plate by up to 0.6 V and put the comparator into overload, and the channel charge of the overloaded input device dragged the plate while it was read (see the note on preamp overload), so the 32-unit group of one side came out 0.36 units heavy and the error rose to 1.4 LSB.

## Fix

`tools/sampling_deck.py` now writes both sampling decks. After the last frame each run compares every binary group with all smaller groups together, in steps of the smallest group, and reads the held values through these measured weights. Each comparison starts with the top plates reset to VCM in its first pattern, and the N side takes the opposite pattern, so both reads find the comparator near balance. At tt the rows read 0.058 LSB (10 kHz) and 0.061 LSB (93.3 kHz) on the extracted array.
