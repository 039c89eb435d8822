# Sampling switch layout

The two switches of the sampling path are drawn, each by a Magic script of its own in `layout/`: the bootstrapped input switch and the top-plate switch. `make layout` runs the scripts and writes `build/layout/CELL.gds`, which is never committed. Both sides of the converter use the same two cells. Every bench of `signoff/sortdac.toml` simulates them as extracted (capacitance only), and `signoff/sampling_switch.toml` judges them by DRC, LVS and extraction, with its own row on the sampling error near fs/2 through the extracted switches.

![bootstrap_switch and top_switch as drawn](plots/sampling_switch_layout.png)

The picture is made by `make layout-png`, with the colours of the comparator's picture. The boot capacitor's metal4 top plate is not shown.

## Bootstrapped switch

One bootstrap_switch (the input switch of one side, its boot capacitor and its SAMPLE inverter chain) is drawn by `layout/bootstrap_switch.tcl`, which paints every device layer by layer and wires it with paint.

The script takes the devices from one table at its head, with the kind, W, L and the gate, source and drain nets of each, as in `design/bootstrap_switch.sch`. Devices wider than 2 um are split into equal fingers on one diffusion, and LVS merges the fingers back into one device. A change of a size in the table, or of the boot capacitor's side, redraws a consistent cell. It was tried with MSW at W = 5 um, MON at W = 3 um, MCAS at W = 10 um and L = 0.6 um, MGNDN at L = 1 um and the capacitor at 20 um, which gave no Magic DRC error.

### Floorplan

The cell measures 55.05 um by 34.03 um. The boot capacitor CBOOT (cap_mim_m3_1, 27 um by 27 um) fills the west part. East of it, a column of metal3 trunks carries the nets that join the rows, and the devices sit in three rows further east.

| Row | Devices | Well | Tap rail |
|---|---|---|---|
| top, west | MPGUP, MINVP, MCLAMP, MLATEP, MGNDP | n-well on VDD | n-tap on VDD, along the north edge |
| top, east | MCHG, MON | n-well on cap_top | n-tap on cap_top |
| middle, west | MINVN, MOFF, MLATEN, MGNDN, MBGND | substrate | p-tap on VSS |
| middle, east | MCAS (5 V, 6 fingers of 2 um) | substrate, thick oxide | thick-oxide p-tap column beside it, on VSS |
| bottom, east | MST, MPGDN, MBIN, MSW | isolated p-well on cap_bottom | p-tap on cap_bottom |

Every device has its gate contacts on one side, joined on local interconnect, and its sources and drains leave on the other side. Each row has a channel of metal2 tracks on each side, one track a net, and every terminal reaches its track on metal1. A source on the group's rail net runs straight to the rail. Tracks of nets that are used in more than one channel run west to their metal3 trunk.

### Wells

MSW, MBIN, MPGDN and MST share one isolated p-well, which is their body and is tapped to cap_bottom. It lies over a deep n-well, ringed by n-well that overlaps the deep n-well by 0.45 um outside and 1.05 um inside. An n-tap runs round the ring and reaches the VDD trunk on metal1 along its north side. Its west and east sides carry local interconnect only, so the cap_bottom rail can leave the well to the west over it. cap_bottom stays below 1.5 V, so the deep n-well is always reverse biased.

MCHG and MON sit in an n-well of their own, tied to cap_top by its n-tap rail. It is 1.5 um from the VDD n-well of the p-channel row (1.27 um is the rule), and both are more than 4.5 um from the deep n-well. MCAS is a thick-oxide device, so Magic writes the HVI layer around it and around its p-tap column, which is kept about 1.6 um from the thin-oxide devices of its row.

### Capacitor

The bottom plate (metal3) is widened by 1 um to the east along the whole cell height, and the cap_bottom connections land on that strip with via2. The metal3 trunks are at least 1.34 um from the capacitor (capm.11). The top plate is contacted over its whole area (via3 inset 0.2 um), and its metal4 runs along the north edge to a via stack on the cap_top rail of MCHG and MON.

### Pins

| Pin | Layer | Place |
|---|---|---|
| VIN | metal2, 0.6 um | east edge, source track of the isolated row |
| BUS | metal2, 0.6 um | east edge, source track of the isolated row |
| BOOT | metal2, 0.6 um | east edge, gate track of the isolated row |
| SAMPLE | metal2 | east edge, gate track of the middle row |
| VDD | metal1 | n-tap rail along the north edge |
| VSS | metal1 | p-tap rail of the middle row |

MSW sits at the east end of the isolated row, so BOOT and BUS leave the cell next to it. The wire estimates of BOOT and BUS along the 64 unit drivers are outside this cell, in `benches/dac_side.spice` and the converter top. The inner nets cap_top (metal4) and cap_bottom, pass_gate, sample_b, sample_late, ground_gate and cascode (metal3) are labelled, so a bench can probe them by name in the extracted cell.

### Extracted figures

| Figure | Value | Run |
|---|---|---|
| Area (bootstrap_switch.area_um2) | 1873.4 um² | `signoff run signoff/sampling_switch.toml --only drc,lvs,pex -v` |
| Wiring capacitance (bootstrap_switch.wiring_fF) | 207.2 fF | the same run |
| Wiring on BOOT | 24.0 fF | `signoff extract signoff/sampling_switch.toml bootstrap_switch` |
| Wiring on BUS | 1.5 fF | the same extraction |
| sampling_nyquist at tt, extracted bootstrap_switch (top_switch and the other blocks on their schematics, before top_switch was drawn) | 0.0573 LSB (limit 0.25 LSB) | `signoff sim signoff/sampling_switch.toml sampling_nyquist --corner tt` |
| sampling_nyquist at tt, schematic | 0.0558 LSB | the same with `--schematic` |
| sampling_nyquist at ss_hot, extracted bootstrap_switch | 0.0495 LSB | `signoff sim signoff/sampling_switch.toml sampling_nyquist --corner ss_hot` |
| sampling_nyquist at ss_hot, schematic | 0.0488 LSB | the same with `--schematic` |

Note that 63 fF of the wiring figure lies between cap_top and cap_bottom. Magic's extraction counts the metal4 over the capacitor against the metal3 plate below it, although the top plate lies between the two and is on the metal4 net. That part adds about 4 % to the 1.47 pF of CBOOT in the extracted netlist, which slightly favours the boost. Of the rest, 31 fF lies between VDD and VSS (mostly the deep n-well) and 12 fF between VDD and cap_bottom (the isolated p-well over the deep n-well).

## Top-plate switch

top_switch (`layout/top_switch.tcl`) is one row of the PDK's generated devices, each in its own guard ring, with metal2 tracks above and below it. The row holds, from west to east, the NMOS of the TOPEN inverter, the switch pair (nfet_01v8_lvt and pfet_01v8_lvt, W = 1 um, L = 0.5 um) and the inverter's PMOS. TOP and VCM run on two tracks over the pair, and every port is labelled on metal2 at the west edge. Its area is 102.4 um² (top_switch.area_um2 in `signoff run signoff/sampling_switch.toml --only drc,lvs,pex`), and the extraction gives TOP 2.2 fF of wiring, 1.1 fF of it to VCM.

## Extracted figures in the CI run

The CI run on commit 256427a gave these figures with both switches drawn and extracted.

| Figure | Value |
|---|---|
| bootstrap_switch.area_um2, bootstrap_switch.wiring_fF | 1873 um², 207.2 fF |
| top_switch.area_um2, top_switch.wiring_fF | 102 um², 12.2 fF |
| sampling_nyquist in `signoff/sampling_switch.toml`, worst of tt, ss_hot and ff_cold | 0.067 LSB at ff_cold (limit 0.25 LSB) |
| sampling_nyquist in `signoff/sortdac.toml`, worst of five corners | 0.071 LSB at ff_cold |
| sampling_error in `signoff/sortdac.toml`, worst of five corners | 0.062 LSB at ff_cold |

## Checks

`signoff run signoff/sampling_switch.toml` runs Magic's and KLayout's DRC, the LVS match, the extraction and sampling_nyquist at the three corners of the configuration. While you draw, `signoff extract signoff/sampling_switch.toml CELL` runs the match and writes `build/extracted/CELL.spice` in seconds, and `--only drc,lvs,pex` skips the bench. The bootstrapped switch's script prints each Magic DRC error with its rule and place in um.
