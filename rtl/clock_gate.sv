// Latch-based clock gate

module clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    logic enable_latched;

    // Pass the enable while the clock is low
    always_latch begin
        if (!CLK) enable_latched = ENABLE;
    end

    assign GCLK = CLK & enable_latched;

endmodule
