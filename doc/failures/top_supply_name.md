# Supply node renamed on long cards

The first power run of the whole converter read 433 uW, all of it from the reference, and no current from VDD. The operating point showed a node `xdut.{vdd}` at 1.01 V: every block inside the converter hung on that node instead of the supply, and the reference fed them through leaking switches. ngspice (in the HSPICE-compatible mode that the sign-off runs use) replaces a node named like the global parameter `vdd` by `{vdd}` on any card with more than about 100 nodes, and the cards that connect the 155 control nets of sortdac_analog are longer than that. A short card in the same subcircuit keeps the name, so the two halves of the supply are silently split.

The converter's supply net is now AVDD in design/sortdac.spice and on the long cards of the benches, and a netlist test fails when a card of more than 90 nodes carries a node named vdd.
