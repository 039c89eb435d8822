# Sampling offset counted as white noise in the model

## Failure

The model took the sampling error as the rms of the residuals after a lag fit on four frames and added it to every sample as a Gaussian. Within one mismatch sample the residuals share their sign and nearly their size (+0.19 to +0.22 LSB for ff_hot sample 2), so they are an offset of the held value, which costs no SNDR. The model counted them as noise of the same power, and ff_hot sample 2 came out at 58.25 dB against 59.63 dB for sample 1, whose residuals stay within 0.06 LSB (model_sndr through `signoff sim`, block parameters from the schematic of unit_driver, rstring, tap_mux and ref_decap with the other leaves extracted).

## Fix

block_params now fits the lag together with a polynomial of the input on seven frames (offset and powers 1 to 3 of the input over VREF), and the model adds that polynomial to each sample, held flat outside the range of inputs that the frames covered. The residual left after the fit is printed as `sampling_residual_lsb` and was about 0.001 LSB at tt sample 2, with an offset of +0.109 LSB.
