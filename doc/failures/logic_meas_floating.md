# MEAS left floating by the logic's instances

When MEAS was added to sar_logic, the real-number model and the d_cosim wrapper still instantiated it without the pin. Verilator stops on the missing pin, so `make rtl` and `make model` failed. Icarus only warns and leaves the input at z, which the frame register takes in as an unknown measurement flag. The logic bench then missed 16 of its 19 cases with unknown UP lines. The bench now forces MEAS at the logic instance inside the model and reads DTH_S and DTH_M there, so it runs whether or not the model brings these pins out. The model and the d_cosim wrapper now connect MEAS and both dither selects, and Verilator builds both again.
