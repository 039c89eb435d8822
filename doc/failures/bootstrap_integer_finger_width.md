# Main switch drawn 2 um wide instead of 3 um

The first draw of bootstrap_switch split MSW (W = 3 um) into two fingers and drew each 1 um wide. The script divided the width by the finger count in Tcl, which divides two integers to an integer, so 3 / 2 gave 1. Magic's DRC was clean, and LVS reported XMSW as W = 2 um in the layout against W = 3 um in the schematic. A gate length of 1 um would have met the same fault in the gate contact, which sits at L / 2 from the edge of the gate.

The script now reads every W and L of its device table as a real number before any arithmetic. Write sizes with a decimal point in new layout scripts, or convert them with double(), because a size such as 3 or 1 reads as an integer.
