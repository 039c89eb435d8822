# The model's comparator offset came from another mismatch draw

In the CI run on commit 01bc28e the model's codes differed from the transistors' under a mismatch sample by the same few LSB in every frame or input: 3 and 5 LSB in the measurement frames at tt (measurement_codes) and 3 to 6 LSB on the eight DC inputs at ff_cold and ff_hot (model_agreement_fast). With mismatch off they agreed on every code, and the slot values, which cancel the offset, agreed exactly.

ngspice draws each device's mismatch in the order of the instances. A comparator_offset deck of tt sample 1 gave 0.82 mV; with one nfet_01v8 instanced ahead of the comparator it gave 2.70 mV, and with the same device instanced after it 0.82 mV again. In sortdac_analog the comparator was the last instance, after the switches, the 128 unit drivers, the arrays, the string, the tap muxes and the dither cells, so under a given seed its devices drew other values than in the comparator decks from which block_params takes the model's offset and noise.

The comparator is now the first instance of sortdac_analog, and the converter decks place nothing with kit devices ahead of the analog core (`tests/test_sortdac_netlist.py` holds both), so the comparator in the converter and in the block decks draws the same devices. In `signoff sim` runs on the change, measurement_agreement at tt gave codes within 1 LSB of the transistors' in both samples, and model_agreement within 1 LSB at ff_hot in both samples. The arrays, the switches and the drivers still draw differently in the converter deck and in the block decks, so the unit ratios and the sampling error of a sample remain another draw's; that is what is left of the 1 LSB.
