# Tap mux passed the middle taps slowly at the slow cold corner

The tap mux was built from minimum standard-threshold transmission gates, on the reasoning that the string's tap resistance of up to 100 kOhm would dominate the switch. At ss_cold (1.62 V, -20 C) neither device of a gate has much drive at the middle taps: the nMOS sees 0.87 V of gate drive at tap 8 and the pMOS 0.75 V, both close to their thresholds. The tap_settling bench took 55 ns to settle the step from tap 0 to tap 8 and 59 ns for the step from tap 6 to tap 7, against its 60 ns. The same bench at ss_cold with VDD raised to 1.98 V took 8.6 ns, which pointed at the gate drive.

Both devices of each gate are now low-threshold (nfet_01v8_lvt at L = 0.15 um, pfet_01v8_lvt at its shortest L = 0.35 um), as in the top switch. tap_settling at ss_cold now gives 7.4 ns. At ff_hot the leakage of the 15 open gates moves the settled LSB plates by under 3 uV, which is below 0.001 LSB at the input.
