// SAR logic for d_cosim

// The ngspice Verilator shim handles ports of at most 32 bits, and Verilator
// lists ports by storage size, so every output here is 17 to 32 bits wide and
// keeps its declaration order in the generated header.
module sar_logic_cosim (
    input  logic [19:0] controls,
    output logic [31:0] up_p_high,
    output logic [31:0] up_p_low,
    output logic [31:0] up_n_high,
    output logic [31:0] up_n_low,
    output logic [24:0] switches,
    output logic [17:0] status
);

    logic [63:0] up_p;
    logic [63:0] up_n;

    sar_logic logic_core (
        .CLK       (controls[19]),
        .RST_N     (controls[18]),
        .EN        (controls[17]),
        .ROT_MODE  (controls[16:15]),
        .ORD_WE    (controls[14]),
        .ORD_ADDR  (controls[13:8]),
        .ORD_WDATA (controls[7:2]),
        .MEAS      (controls[1]),
        .CMP       (controls[0]),
        .SAMPLE    (switches[24]),
        .TOP       (switches[23]),
        .CMPCLK    (switches[22]),
        .UP_P      (up_p),
        .UP_N      (up_n),
        .TAP       (switches[21:6]),
        .DTH_S     (switches[5:2]),
        .DTH_M     (switches[1:0]),
        .DOUT      (status[17:8]),
        .DVALID    (status[7]),
        .ORD_RDATA (status[6:1]),
        .ORD_OK    (status[0])
    );

    assign up_p_high = up_p[63:32];
    assign up_p_low  = up_p[31:0];
    assign up_n_high = up_n[63:32];
    assign up_n_low  = up_n[31:0];

endmodule
