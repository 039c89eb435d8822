# MEAS left floating by the logic's instances

When MEAS was added to sar_logic, the real-number model and the d_cosim wrapper still instantiated it without the pin. Verilator stops on the missing pin, so `make rtl` and `make model` failed. Icarus only warns and leaves the input at z, which the frame register takes in as an unknown measurement flag. The logic bench then missed 16 of its 19 cases with unknown UP lines. The bench then forced MEAS at the logic instance inside the model. Once the model had a MEAS port of its own, connected by the bench's `.*`, that force made vvp 13 stop with a segmentation fault before the first case, with no failures line, so logic_bench could not run. The bench now drives MEAS through the model's port, ties the power-up model's MEAS low, and reads DTH_S and DTH_M at the logic instance, where they run from the logic to the DAC side. The model and the d_cosim wrapper connect MEAS and both dither selects, and Verilator builds both.
