# Dummy poly of the StrongARM left floating

The first drawn StrongARM had a dummy poly line outside each gate of the input pair, with no contact. LVS matched, because a poly line over field forms no device, but the extraction gave each dummy a net of its own (named after its position, such as net_n0_8_2_93) that only capacitors reached: 21 aF from the input gate beside it and 0.52 fF to VSS. In a simulation such a node has no DC path, and it couples the input to the substrate through a floating capacitor.

Each dummy now turns west at its north end to a poly contact on the substrate tap column beside it, so both dummies sit on VSS and the extraction shows no net other than the pins and the labelled inner nets. Look for unnamed nets in `build/extracted/strongarm.spice` after a change to the dummies.
