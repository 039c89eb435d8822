# Two Verilator libraries in one deck

With sar_logic and the conversion host both built by `ngspice vlnggen`, the smoke deck first crashed and then ran with the logic silent (TOP never fell, no host output). Every library built this way defines the same model class (`Vlng`) and Verilator runtime, and d_cosim opens them with `RTLD_GLOBAL`, so the second library bound to the first one's code. The `rtl` target now links each library again from the objects that vlnggen leaves, with `-Wl,-Bsymbolic`, so each library calls its own model.
