# Dummies split from VSS

The first draft that tied the dummies of the centre row and the ring on metal2 ended the link at the west edge one row short, so the dummies of the north ring, of the upper centre column and of the east half of the centre row formed a net of their own with no pin. LVS still matched, because netgen drops every shorted dummy and the floating net then holds no device. The extracted netlist showed the extra net, with 28 of the 56 dummies on it.

The link now reaches the via of the dummy in row 6, and every dummy shows in the extraction with both plates on VSS. Look for nets other than the pins in `build/extracted/cdac_array.spice` after a change to the dummy wiring.
