# Smallest vpp capacitor steps too far at cap low

The first choice for the small dither capacitor was the kit's smallest vpp device, cap_vpp_01p8x01p8_m1m2_noshield (0.783 fF). Its tap step must stay between 0.117 and 0.15 LSB, because three such steps and the half-LSB unit step must leave no gap above 0.15 LSB. An AC check of the bare kit devices gave a ratio to the MIM unit of 0.296 at tt, 0.275 at cap high and 0.311 at cap low, which is 0.155 LSB a tap at cap low. The MIM capacitance falls further at cap low than the vpp device's does.

The cell uses cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3 instead, with its floating m3 plate tied to the switched bottom plate, which gives 0.757 fF to TOP. Its ratio to the unit moves by 3 % over the cap corners against 6 % for the 01p8x01p8 device, and its tap step stays at 0.126 to 0.130 LSB on the drawn array's LSB. The kit symbol has no pin for the m3 plate, so the instance line in design/dither.sch names it.
