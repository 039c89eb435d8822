# Slow settling tail missing from the model

## Failure

The model settled every trial with one time constant, read from the slope of ln(error) between 2 and 0.5 LSB of the half-scale step. The step also has a slow tail from the preamp's tail node coupling onto the floating top plates (0.0038 of the step with about 30 ns at tt, 0.003 with about 24 ns at ff_hot). The single slope mixed the two terms, and the model dropped the tail.

## Fix

block_params fits ln|error| from 30 ns after the edge until the tail falls under 0.01 LSB, takes that term off the waveform, and reads the drivers' own time constant from what is left. The model carries both terms and splits every new step between them. A tail that decays within 10 ns is taken as the drivers' own pole and gives no slow term.
