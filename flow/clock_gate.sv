// Clock gate for synthesis

// Stand in for rtl/clock_gate.sv in the flow only, so that every gate maps
// onto the library's integrated clock gate and not onto a latch and an AND.
module clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (CLK),
        .GATE (ENABLE),
        .GCLK (GCLK)
    );

endmodule
