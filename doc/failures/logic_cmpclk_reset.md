# CMPCLK pulse surviving reset

The logic testbench asserted RST_N while CLK was high in a bit cycle and found CMPCLK still high. The clock-gate latch has no reset, so the open gate passed the rest of the high phase. CMPCLK is now the gate output ANDed with the frame's running flag, which the reset clears at once.
