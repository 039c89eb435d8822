# Substrate under the array left floating in the extraction

The first drawn array had no substrate contact, so the extraction gave the substrate a node of its own (untied_substrate) that only capacitors reached: 5.4 fF from the top plate and 0.15 to 0.9 fF from each bottom plate. In the converter benches that node floated, so the plates' capacitance to the substrate acted as coupling between them. The unit measurement stopped on it with "timestep too small" at the first floating step of the top plate.

A ring of p+ substrate taps on local interconnect now surrounds the array outside its pins and reaches the VSS bar through a via stack at the west end of row 0. The extraction has no floating node, the top plate sees 16.6 fF to VSS, and the unit measurement runs on the extracted array.
