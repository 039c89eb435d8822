# Dither unit stepped short of half an LSB

The first dither_steps run at tt gave a largest gap of 0.155 LSB against the row's 0.15. The MIM dither unit moved the top plate by 0.455 LSB instead of 0.5, and the small capacitor by 0.130 LSB a tap where its kit value promised 0.143. Both were low by the same 9 %, which pointed at the reference rather than the cell. The LSB step comes from the drawn array, whose LSB unit carries about 0.28 fF of top-plate stub over its own plate, while the schematic dither unit had the bare kit capacitance. Because the unit fell short of half an LSB, the gap from the highest state across to the next code (1 - 0.455 - 3 x 0.130) became the largest one.

The schematic now carries a wire estimate of 0.25 fF from the unit's bottom plate to TOP, the stub that an array unit has when it is drawn. The unit steps 0.497 LSB and the largest gap is 0.130 LSB at tt, 0.127 at ss_cold and 0.129 at ff_hot. When the cell is drawn, the estimate goes and the extracted stub takes its place, so the drawn unit's stub must match the array's.
