# StrongARM latch layout

The StrongARM latch of the comparator is drawn by `layout/strongarm.tcl`, a Magic script that paints every device layer by layer. `make layout` runs it and writes `build/layout/strongarm.gds`, which is never committed. The device sizes and the gate length are variables at the top of the script, and every row and column follows from them, so a change of one size redraws a consistent cell. The script prints the count of Magic DRC errors in `build/layout/strongarm.log`.

The cell is mirrored about its vertical axis. M6, M8, M10, M12 and M14 (the XN and OUTN side) sit west of the axis, and M7, M9, M11, M13 and M15 are their mirror images to the east. The drawn metal measures 5.97 um by 15.51 um.

## Floorplan

All gates run north to south and every device is a single row of fingers at a contact pitch of 0.43 um. The rows, from south to north:

| Row | Devices | Notes |
|---|---|---|
| VSS rail | substrate taps | metal1, joined to the north rail by metal2 at both edges |
| tail | M5 as two fingers of W = 1 um | PS on the axis, both gates joined under the row and contacted on the axis |
| input pair | M6 and M7, one finger each of W = 4 um | one diffusion, XN, PS and XP from west to east, dummy poly outside both gates |
| NMOS latch | M8 and M9 | XN and XP in line with the pair's drains, OUTN and OUTP outside them |
| cross-over | gate lines of M8, M10 and of M9, M11 | two metal2 lanes cross the axis |
| PMOS latch | M14, M12 and M10 (M15, M13 and M11 to the east) | XN and XP on the inner columns, OUTN and OUTP outside, reset gates joined over the row |
| VDD rail | n-well taps | metal1 |
| clock buffer | M3 and M4 as two fingers each on the axis, M1 and M2 to the west | CLKI on the axis, CLKB and CLK on the west |
| VSS rail | substrate taps | metal1 |

Substrate tap columns run beside the tail, the input pair and the NMOS latch on both sides, and the n-well holds the PMOS latch, the VDD rail and the PMOS half of the clock buffer. Every NMOS body is the substrate on VSS and every PMOS body is the n-well on VDD, as in the schematic.

## Matching

XN and XP are wired on local interconnect from the pair's drains straight up through the NMOS latch to the reset devices, in mirrored columns. The gate of M8 and the gate of M10 are joined by poly in the cross-over row and contacted at the outer end, and the same holds for M9 and M11. Each output reaches the opposite gates through a metal2 lane of the same length (2.96 um) with the same via stacks. The OUTP lane runs 0.25 um above the gate contacts and the OUTN lane 0.25 um below them, because the two lanes must cross. That is the only asymmetry in the latch's own wiring. The extraction gives XN and XP exactly the same capacitance (1.644 fF each), while OUTN has 2.325 fF and OUTP 2.335 fF, 10 aF apart.

CLKI comes from the buffer at the north end and runs down the axis on metal3 to the reset gates and to the tail, so it couples to both sides equally (49.6 aF to each of XN and XP). The dummy poly lines outside the input pair are tied to the substrate tap columns (see the note on the floating dummy poly). The clock buffer's first inverter and the CLK input sit on the west side only, so CLK couples 6.5 aF to OUTN and 5.4 aF to OUTP.

M5, M3 and M4 are drawn as two equal fingers each and M6 and M7 as single fingers, while the schematic keeps one device of the full width for each. LVS merges the fingers, so the schematic was not changed.

## Pins

| Pin | Layer | Place |
|---|---|---|
| INP, INN | metal1 | west and east edges, under the input pair |
| CLK | metal1 | west edge, between the clock inverters |
| OUTN, OUTP | metal1 | west and east edges, in the cross-over row |
| VDD | metal1 | rail between the PMOS latch and the clock buffer |
| VSS | metal1 | south rail, joined to the north rail |

XN, XP and PS are labelled on metal1 over the drain and source contacts of the input pair, CLKI on the metal3 line on the axis, and CLKB (the input of the second clock inverter) on metal1 at its gate contact. Benches can probe them as `v(xdut.xarm.xn)`, `v(xdut.xarm.xp)` and `v(xdut.xarm.ps)` once the cell is extracted.

## Extracted figures

| Figure | Value | Run |
|---|---|---|
| Area (strongarm.area_um2) | 98.0 um² | `signoff run signoff/comparator.toml --only drc,lvs,pex -v` |
| Wiring capacitance (strongarm.wiring_fF) | 15.2 fF | the same run |
| comparator_decision at ss_cold | 0.748 ns extracted, 0.662 ns on the schematic (limit 15 ns) | `signoff sim signoff/comparator.toml comparator_decision --corner ss_cold`, with and without `--schematic` |
| comparator_decision at tt | 0.477 ns extracted, 0.434 ns on the schematic | the same at `--corner tt` |

The area is the box of the p+ implant that the taps grow, 0.125 um beyond the drawn metal on every side. In the decision runs the other three leaves of the comparator are simulated from their schematics.

## Checks

`signoff run signoff/comparator.toml --only drc,lvs,pex` runs Magic's and KLayout's DRC, the LVS match and the extraction of the drawn leaves. While you draw, `signoff extract signoff/comparator.toml strongarm` runs the match and writes `build/extracted/strongarm.spice` in about a second. Look in that netlist for nets other than the pins and the labelled inner nets after a change.
