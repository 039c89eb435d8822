# Comparator kickback reversed the preamp output

## Failure

In the first cut the comparator decided a -1 mV input as CMP high at tt. The preamp outputs had nothing on them but their 90 kOhm loads and the StrongARM gates. When CLK rose, the StrongARM tail pulled both outputs down by about 250 mV, and the faster-falling drain coupled back through its gate-drain capacitance until the 5 mV preamp output had changed sign during regeneration.

## Fix

A 60 fF cap_mim_m3_1 was placed on each preamp output. The kickback now moves the outputs by about 70 mV at tt, the differential keeps its sign, and the output pole near 12 MHz also narrows the noise band. Recovery from a 0.4 V trial of the other sign still completes within the 156 ns settling window at ss_cold (comparator_decision).
