# Slow-make devices kicked the reference switch gates above VDD

The first ways of slowing the reference switches used long channels switched directly by the logic. A single L = 6 um pull-down gated by UP drove the gate of MREFP to -0.84 V when UP fell, and a long device with a fixed gate placed above a short one drove it to 2.83 V when UP rose. The channel charge of the long device was dumped onto a gate node of about 3 fF. The series PMOS pull-up of the NOR (L = 2 um) did the same to the gate of MREFN, which reached 2.3 V when SAMPLE rose.

The long devices were shortened (MSLOW L = 1 um, NOR pull-up L = 0.5 um) and each gate node got a 20 fF MIM capacitor (CUP, CDOWN), which sets the delay and absorbs the channel charge. The overshoot is now under 0.05 V at tt in the single-driver transient.
