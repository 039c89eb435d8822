# Boot capacitor dipped below ground at the start of tracking

When SAMPLE rose, the bottom plate of the boot capacitor (cap_bottom, which is also the isolated p-well of the switch) and the gate of MON fell to about -0.7 V for roughly 0.3 ns at tt. MBGND released cap_bottom at the same moment as MON began to charge BOOT, so the capacitor floated and gave its charge to BOOT by dropping both plates. MPGUP then saw 2.5 V from drain to source and MST 2.4 V from gate to source, and the drain junction of MBGND was forward biased.

MST is now driven one inverter later (sample_late), so MON turns on only after MOFF has turned off. MBGND is held on by a slow third inverter (ground_gate, MGNDN L = 2 um) while BOOT rises, and MBIN was widened to W = 4 um so that it takes over quickly. The dip is now -0.13 to -0.30 V at tt, ss_cold, ss_hot, ff_hot and ff_cold.
