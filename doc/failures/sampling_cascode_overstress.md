# BOOT pull-down cascode saw 2.5 V from drain to source

With a thin-oxide cascode (MCAS, W = 4 um, gate at VDD) the BOOT pull-down reached 2.5 V from drain to source at tt while BOOT fell from VIN + VDD. The cascode node must drop below VDD minus a threshold before MCAS conducts, so the drop across MCAS is about VIN plus a threshold however slowly BOOT falls.

MCAS is now an nfet_g5v0d10v5 (W = 12 um, L = 0.5 um) with its bulk on VSS, which also removes its isolated p-well. The width keeps the fall of BOOT as fast as before, so the break-before-make margins of the unit drivers hold. Its largest pair is now 3.3 V (drain to bulk) at ff_hot, within the 5 V rating. It is never in a .noise bench, so the kit's negative thermal noise for that device does not apply.
