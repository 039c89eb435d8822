# Poly resistors read back as generic poly

The first drawn comparator_bias and preamp both failed LVS with res_generic_po in the layout where the schematics have res_high_po_0p35 (the bias reference and the two preamp loads). Each script selected Magic's drc(full) style, ran the DRC check and then wrote the GDS, as the capacitor array's script does. A GDS written after those steps in the same Magic session held the resistors' poly, POLYRES and contacts but no RPM implant (86/20), so the extraction read every strip as generic poly. A GDS written before them held RPM.

Both scripts now write the GDS first and run the DRC check afterwards (the shared procedure in layout/devices.tcl does so for comparator_bias, sr_latch and top_switch). The capacitor array and the StrongARM latch have no poly resistor, so their order of steps is harmless. The extracted reference resistor is 48 res_high_po_0p35 segments of 37.5 um in series, and each preamp load is 7 segments of 30 um.
