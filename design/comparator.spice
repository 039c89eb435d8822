* comparator

.subckt comparator INP INN CLK EN CMP VDD VSS
xbias EN NBIAS VDD VSS comparator_bias
xdecap NBIAS VSS bias_decap
xpre INP INN PREP PREN NBIAS VDD VSS preamp
xarm PREP PREN CLK ARMP ARMN VDD VSS strongarm
xhold ARMN ARMP CMP VDD VSS sr_latch

* wire estimates between the leaves
cwprep PREP VSS 2f
cwpren PREN VSS 2f
cwarmp ARMP VSS 1f
cwarmn ARMN VSS 1f
cwbias NBIAS VSS 1f
.ends comparator
