# Reset held from time zero

A deck that holds RST_N low from time zero gives the simulator no falling edge on RST_N. The registers behind the clock gates (order register, permutation scan, frame registers) saw neither a reset edge nor a clock, so Verilator left them at zero (ORD_OK low, the LFSR stuck at zero) and Icarus left them unknown. The gates now also open while RST_N is low, so those registers take their reset value on the first clock edge in reset. The logic testbench keeps a second device that is held in reset from time zero to cover this.
