# Duplicate irreversible value in d_cosim

With two d_cosim instances that both kept the default `irreversible=1`, ngspice 45 printed "Duplicate value 1 in cm_irreversible()" and then crashed with a null function call during setup. The host model now sets `irreversible=2`, and sar_logic keeps 1. Any further d_cosim instance in the same deck needs its own value.
