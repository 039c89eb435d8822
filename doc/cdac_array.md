# Capacitor array layout

One cdac_array (64 MSB units and the LSB unit of one side) is drawn by `layout/cdac_array.tcl`, a Magic script that paints every layer of the cap_mim_m3_1 units directly, because the PDK's device generator does not go below 2 um. `make layout` runs it and writes `build/layout/cdac_array.gds`, which is never committed. Both sides of the converter use this one cell.

![cdac_array as drawn](plots/cdac_array.png)

The picture is made by `make layout-png` (`tools/layout_png.py`). It shows metal2 in blue, metal3 in green, capm in yellow and metal4 in red.

## Floorplan

The units sit on an 11 x 11 grid at a pitch of 2.600 um (x) by 2.745 um (y). A ring of substrate taps surrounds the units and their pins, and the cell measures 33.5 um by 34.9 um. The 9 x 9 core holds the LSB unit at its centre, the 64 MSB units in the four 4 x 4 quadrants, and dummies in the rest of the centre row and column. A ring of dummies surrounds the core, so every active unit has a unit of the same shape on all eight sides. The upper half is the lower half turned 180 degrees about the centre.

Each quadrant holds four units of every group of the fixed order (slots 0 to 15, 16 to 31, 32 to 47 and 48 to 63), one in each of its rows and columns. Offsets 2m and 2m + 1 of a group sit point-symmetric about the centre. The centroid of every group, and of the units that carry bits 3, 2 and 1 of k when the group has role 3, is therefore the centre of the array, where the LSB unit sits. Bit 0 (offset 14) is a single unit and cannot be centred. `make layout` prints the map below into `build/layout/cdac_array.log` (north row first, d for a dummy, L for the LSB unit).

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | d | d | d | d | d | d | d | d | d | d | d |
| 9 | d | 9 | 25 | 41 | 57 | d | 49 | 33 | 17 | 1 | d |
| 8 | d | 35 | 51 | 3 | 19 | d | 27 | 11 | 59 | 43 | d |
| 7 | d | 53 | 37 | 21 | 5 | d | 13 | 29 | 45 | 61 | d |
| 6 | d | 31 | 15 | 63 | 47 | d | 39 | 55 | 7 | 23 | d |
| 5 | d | d | d | d | d | L | d | d | d | d | d |
| 4 | d | 22 | 6 | 54 | 38 | d | 46 | 62 | 14 | 30 | d |
| 3 | d | 60 | 44 | 28 | 12 | d | 4 | 20 | 36 | 52 | d |
| 2 | d | 42 | 58 | 10 | 26 | d | 18 | 2 | 50 | 34 | d |
| 1 | d | 0 | 16 | 32 | 48 | d | 56 | 40 | 24 | 8 | d |
| 0 | d | d | d | d | d | d | d | d | d | d | d |

## Unit

The capm square is 1 um by 1 um. Its metal3 bottom plate extends 0.14 um beyond it to the north, 0.2 um to the east and west, and 0.405 um to the south, where the via2 of the bottom-plate lead sits outside the capm. Neighbouring bottom plates are 1.2 um apart in both directions (capm.2b), which also keeps every capm 1.34 um from the next plate, as Magic's capm.11 asks. The top plate is contacted through one via3 at the centre of the capm.

## Top plate

A metal4 strip runs up each of the ten column gaps, and every active unit, the LSB unit too, reaches the strip to its west (to its east in the upper half) with a short metal4 stub. The strips of each half are joined by a metal4 bar over the dummies of the centre row, which stops at the gap beside the LSB unit. The two halves meet over the free halves of the centre-column dummies just below and above the LSB unit. The grid stays off the bottom plates of the active units, apart from the stub of each unit over its own plate, so the top-plate metal near every active unit is nearly the same.

A first draft linked the two bars over the LSB unit. That put 0.34 fF from its plate to TOP against 0.22 to 0.25 fF for the MSB units, which made the tap sub-DAC's step 3.4 % large and the code of the 854 input one high at ff_hot and ff_cold. With the bars moved off it the LSB unit has 0.28 fF (1.6 % above the mean MSB unit), and ff_hot converts exactly.

## Bottom plates

The leads leave on metal2 from the via2 under each unit's own extension. Four leads run under each column of plates, one for each row of the quadrant, and each runs from the level of the row nearest the centre to its pin. All 64 leads therefore have the same length and cross the same gaps. Leads of the lower half end at the south edge and those of the upper half at the north edge. The LSB lead (BL) runs down the centre column to the south edge.

## Dummies

Both plates of each of the 56 dummies are tied to VSS, shorted on the spot by a metal4 pad from the capm contact to a via3 on the plate. The ring and the centre column are joined on metal4, and the dummies of the centre row on metal2 under the top-plate bars. netgen drops shorted devices, so LVS compares the 65 active units with the schematic.

## Pins

| Pin | Layer | Place |
|---|---|---|
| TOP | metal4 | west and east ends of the centre-row bars |
| B[u] | metal2 | south edge for slots in rows 1 to 4, north edge for rows 6 to 9 |
| BL | metal2 | south edge, centre column |
| VSS | metal4 | west end of the south ring, which also reaches the tap ring |

## Substrate

A ring of p+ substrate taps on local interconnect runs outside the pins and reaches the VSS bar through a via stack at the west end of row 0. Without it the extraction left the substrate under the array as a node of its own, reached only through capacitors (see the note on the floating substrate).

## Extracted figures

The sign-off extracts capacitance only (`parasitics = "c"`), and every bench of `signoff/sortdac.toml` simulates the extracted array. The figures below are from the extracted layout.

| Figure | Value | Run |
|---|---|---|
| Wiring capacitance (cdac_array.wiring_fF) | 143.5 fF | `signoff run signoff/cdac_array.toml` in the CI run of this landing |
| Area (cdac_array.area_um2) | 1167.7 um² | the same run |
| dac_settling at ss_hot | 13.02 ns (limit 60 ns) | the same run |
| Top plate to VSS | 16.8 fF | `signoff extract signoff/cdac_array.toml cdac_array` |
| MSB unit, mismatch off, tt | mean 2.882 fF, sigma 0.31 % | `tools/measure_units.py --netlist build/extracted/cdac_array.spice` |
| LSB plate to TOP | 0.283 fF, against 0.224 to 0.254 fF for the MSB plates | the extraction above |

Each MSB unit measures 0.24 fF more than the device alone, mostly from its own metal4 stub and the strips beside its plate. The spread comes from the leads. The two outer leads under a column, which belong to the quadrant's rows at the ring and at the centre row, carry about 0.016 fF more coupling to TOP than the two inner ones. Every group holds the same mix, and the sorted order takes the measured values, so the spread enters only as part of the unit values that the host measures. The sampling benches weigh their DAC groups in the run for the same reason.

## Checks

`signoff run signoff/cdac_array.toml` runs Magic's and KLayout's DRC, the LVS match, the extraction and dac_settling on the extracted array. While you draw, `signoff extract signoff/cdac_array.toml cdac_array` runs the match and writes `build/extracted/cdac_array.spice` in seconds.

The planted fault `tests/faults/cdac_plate_spacing.patch` sets the plate spacing to 1.1 um. Magic's DRC reports it under capm.11. The KLayout deck of the PDK does not, because its capm.2b check measures plates grown 0.14 um from the capm, and these plates are larger than that.
