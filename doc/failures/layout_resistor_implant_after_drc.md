# Reference resistor read back as generic poly

The first drawn comparator_bias failed LVS with a res_generic_po in the layout where the schematic has the res_high_po_0p35 reference resistor. The script ran Magic's full DRC check and then wrote the GDS, and a GDS written after a DRC check in the same Magic session holds no RPM implant (86/20) over the resistor. Without it the poly body reads back as generic poly, a different device from the high-ohmic poly of the schematic. A GDS written before the check holds the implant.

The shared procedure in layout/devices.tcl now writes the GDS first and runs the DRC check afterwards, and the extracted reference resistor is 48 res_high_po_0p35 segments of 37.5 um in series.
