# Host sampling DVALID on its own edge

The first host looked for DVALID at the rising edge that sets it and reported every frame as missing. DVALID rises one d_cosim delay (1 ns) after that edge, so the host sees it high only at the next rising edge. The host now reads DVALID and DOUT one edge later.
