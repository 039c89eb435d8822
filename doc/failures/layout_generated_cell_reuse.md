# Second identical device missing from a drawn row

The first drawn comparator_bias had two NMOS where the schematic has three, and LVS found M5's drain, gate and body on no device. Magic's device generator returns the existing cell when it is asked for a device with the same parameters again, so the placement procedure, which looked for a new child cell, found none for M5 (the second W = 0.42 um NMOS) and placed nothing.

The procedure now takes the cell of the instance that the generator has just placed, so identical devices share one cell and each gets its own instance.
