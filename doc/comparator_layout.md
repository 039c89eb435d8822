# Comparator layout

The comparator's five leaves are drawn, each by a Magic script of its own in `layout/`: the preamp, its bias, the bias decoupling capacitor, the StrongARM latch and the SR latch. `make layout` runs the scripts and writes `build/layout/CELL.gds`, which is never committed. The level above them, `comparator` in `design/comparator.spice`, stays SPICE, and it carries the wire estimates of the nets between the leaves (2 fF on each of PREP and PREN, 1 fF on each of ARMP and ARMN and on NBIAS). Every bench of `signoff/sortdac.toml` simulates the five extracted leaves (capacitance only), and `signoff/comparator.toml` judges them by DRC, LVS and extraction, with comparator_decision at ss_cold through the extracted comparator as its row.

![comparator leaves as drawn](plots/comparator_layout.png)

The picture is made by `make layout-png`. It shows poly in red, diffusion in green, local interconnect in violet, metal1 in blue, metal2 in light blue, metal3 in green and capm in yellow.

## Preamp

The preamp (`layout/preamp.tcl`) paints every layer itself. Its sizes are variables at the head of the script, and the planted faults of the preamp change the tail length and the load length there, together with the schematic. From south to north the cell holds:

| Row | Contents |
|---|---|
| tail | M3 as two fingers of W = 4 um, L = 4 um, drain in the middle, in its own tap ring, with the NBIAS bus below it |
| pair | clamp M5, a dummy, M1 and M2 as two halves each in A B B A order, a dummy, clamp M4, in a ring of native taps, with the INP and INN buses below |
| outputs | the OUTP and OUTN buses, which swap tracks at the middle of the row |
| loads | R1 and R2 as 7 strips each of L = 30 um in series, alternated A B A B with a dummy strip at each end, C5 (OUTN) to the west and C4 (OUTP) to the east |
| top | the VDD rail |

The halves of the pair (W = 2.5 um, L = 2.5 um each) sit on two diffusions, each of which shares its source between an A and a B half, so both outputs have two drain regions of the same size. The dummies at the ends of the row and at the ends of the load array have all their terminals on VSS. The pair's sources drop between their gates to a tail line under the gate buses, so that no tail wire runs beside a drain (see the note on the preamp output wiring). Because each output bus runs half its length on each track, the two outputs carry about the same wiring (11.8 fF on OUTP and 12.3 fF on OUTN, against the 60 fF capacitor on each).

The extracted loads are about 1.5 % above the schematic's, because each load has 6 more contact resistances of about 590 Ohm than a single device. INP couples 0.74 fF to the two outputs and INN 0.58 fF, because the INP bus runs nearer the row. A common-mode step on the outputs therefore reaches INP through 0.16 fF more than INN, which is small against the 217 fF of each top plate, and the difference was left as it is.

## Bias

comparator_bias (`layout/comparator_bias.tcl`) is one row of the PDK's generated devices, each in its own guard ring, with metal2 tracks above and below it, under the reference resistor. The row holds, from west to east, the enable inverter's NMOS M2, the hold-off device M5, the reference diode M4 (W = 1 um, L = 4 um), the inverter's PMOS M1 and the supply switch M3. The reference resistor R1 (L = 1800 um) is 48 res_high_po_0p35 segments of 37.5 um, joined in series at alternate heads, in one p+ guard ring on VSS. Its extraction adds 47 contact resistances to the schematic's one, so the reference current is about 1.4 % lower. The resistor sets the cell's size, so the bias is the largest of the leaves.

## Bias decoupling

bias_decap (`layout/bias_decap.tcl`) is one cap_mim_m3_1 of W = L = 22 um, about 1 pF, from NBIAS to VSS, placed by the PDK's generator with NBIAS on the top plate. It holds the preamp's bias when the tail swings 0.4 V as the pair flips. Without it the swing kicked NBIAS by 6.5 mV through the tail device's gate-drain capacitance, NBIAS recovered through the bias diode's 1/gm in about 35 ns, and the recovery coupled back onto the floating top plates, so dac_settling at tt took 34.9 ns instead of 9.9 ns (see the note on the comparator's bias kick). The cell passes Magic DRC with no error, and `signoff/comparator.toml` judges it by DRC, LVS and extraction with the other leaves. The larger capacitor also slows the bias's own start when EN rises, which the power scaling of a later landing has to take into account.

## StrongARM latch

The StrongARM latch (`layout/strongarm.tcl`) is mirrored about its vertical axis, with the input pair on one diffusion and XN, XP, OUTN and OUTP wired alike on both sides. Its page, StrongARM latch layout, describes it.

## SR latch

sr_latch (`layout/sr_latch.tcl`) is one row of generated devices, like the bias. The set half (M11 to M14, M1 to M4) lies west of the output buffer (M9, M10) and the reset half (M15 to M18, M5 to M8) is its mirror image to the east. SETN and RESETN therefore reach the same devices over tracks of the same length, and each input port is labelled at its own end of the row. The extraction gives each input about 1.2 fF of wiring.

## Inner nets

Extraction renumbers a drawn cell's devices, so the benches no longer read device operating points by instance name. comparator_noise reads the gm, current and threshold of the StrongARM's input pair and cross-coupled NMOS from copies in the deck, whose terminals follow the labelled nets PREP, PREN, ARMP, ARMN, XN, XP and PS through voltage-controlled sources. comparator_headroom reads the tail's saturation voltage from a copy of M3 on NBIAS and TAIL. The copies load nothing in the comparator. The labelled inner nets are:

| Leaf | Nets |
|---|---|
| preamp | TAIL |
| comparator_bias | none besides its ports |
| strongarm | XN, XP, PS, CLKI, CLKB |
| sr_latch | none besides its ports |

## Extracted figures

The figures are from the CI run on commit 256427a (`signoff run signoff/comparator.toml` and `signoff run signoff/sortdac.toml`), on the extracted leaves.

| Figure | Value |
|---|---|
| preamp.area_um2, preamp.wiring_fF | 1654 um², 53.7 fF |
| comparator_bias.area_um2, comparator_bias.wiring_fF | 2141 um², 53.6 fF |
| strongarm.area_um2, strongarm.wiring_fF | 98 um², 15.2 fF |
| sr_latch.area_um2, sr_latch.wiring_fF | 519 um², 51.2 fF |
| comparator_decision at ss_cold, 1 mV overdrive | 1.06 ns (limit 15 ns) |
| comparator_noise, worst corner (ff_hot) | 207 uV (limit 400 uV) |
| comparator_offset, sigma of 30 samples at tt | 2.61 mV (limit 6 mV) |
| comparator_tail_headroom, least (ss_cold, 0.65 V) | 178 mV (at least 50 mV) |

On the schematics, before the leaves were drawn, the same rows gave 0.68 ns, 228 uV, 2.76 mV and 172 mV (CI run on commit 23963a9). The decision is slower on the drawn leaves mostly because of the SR latch's wiring: with only comparator_bias and sr_latch drawn, a `signoff sim` run of comparator_decision at ss_cold gave 1.01 ns, against 0.65 ns with only comparator_bias drawn.

## Checks

`signoff run signoff/comparator.toml` runs Magic's and KLayout's DRC, the LVS match, the extraction and comparator_decision at ss_cold on the four extracted leaves. While you draw, `signoff extract signoff/comparator.toml CELL` runs the match and writes `build/extracted/CELL.spice` in seconds, and `--only drc,lvs,pex` skips the bench.
