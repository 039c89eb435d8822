# Preamp loads extracted as generic poly resistors

## Failure

The first drawn preamp passed Magic's DRC, but the LVS match found two res_generic_po in the layout where the schematic has the two res_high_po_0p35 loads. The script checked the cell in Magic's drc(full) style and then wrote the GDS, as the capacitor array's script does. Switching to that style loads a CIF style of its own, which has no RPM (the P+ poly resistor implant), so the GDS held the strips' poly, POLYRES and contacts but no RPM, and the extraction from the GDS read every strip as a generic poly resistor. A GDS written before the DRC style was selected held RPM.

## Fix

`layout/preamp.tcl` writes the GDS first and runs the DRC afterwards. Any drawn cell with a poly resistor must do the same. The capacitor array has no resistor, so its order of steps is harmless.
