# Top-plate capacitance taken from the array alone

## Failure

The model's unit ratios and ctop came from charge sharing on cdac_array alone. The half-scale step of the sampling path deck, which carries the comparator, the top switches and now the dither cells on the plates, came out at 1.232 V at tt sample 1 and 1.174 V at ff_hot sample 1, where the unit ratios predict 1.355 V and 1.322 V. The circuit's top plates therefore carry 10 % (tt) to 13 % (ff_hot) more capacitance than the model used, so its kT/C was too large and its comparator noise and offset were referred to the input with too small a factor.

## Fix

block_params divides the half-scale step that the unit ratios predict by the measured step, multiplies ctop by that factor and divides every unit, LSB and dither ratio by it. The factor is written in the parameter file's notes (1.117 at tt sample 2 with the dither cells in place).
