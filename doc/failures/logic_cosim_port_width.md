# d_cosim ports wider than 32 bits

The first wrapper for sar_logic had one 165-bit output vector. Verilator declares such a port with `VL_OUTW`, which the port parser of `ngspice vlnggen` turns into a macro call with the wrong number of arguments, and the shim in ngspice 45 shifts a 32-bit `int` to reach each bit, so a port wider than 32 bits cannot work. The wrapper now has one 19-bit input and six outputs of 17 to 32 bits. Verilator lists ports of that size class in declaration order, and the `rtl` target checks the generated port list against the order that the bridges assume, so a change in Verilator fails the build instead of scrambling the switches.
