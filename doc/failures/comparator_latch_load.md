# SR latch loaded the StrongARM unevenly

## Failure

With the kickback fixed, the StrongARM still pulled the same output low in every cycle at tt, for +1 mV and -1 mV alike (about 9 mV at its own input). Each StrongARM output drove one NAND input directly. The gate capacitance of a NAND input depends on whether the other transistor of its series stack is on, so the two outputs saw different loads that followed the held decision, and the latch repeated its previous state.

## Fix

Each StrongARM output now drives two minimum inverters inside sr_latch before the NAND latch. Both first inverters have their outputs low during reset, so the StrongARM sees the same load in every latch state. Both signs now decide correctly at every corner.
