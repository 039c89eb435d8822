// Unit order register

module order_reg (
    input  logic            CLK,
    input  logic            RST_N,
    input  logic            EN,
    input  logic            ORD_WE,
    input  logic [5:0]      ORD_ADDR,
    input  logic [5:0]      ORD_WDATA,
    output logic [5:0]      ORD_RDATA,
    output logic            ORD_OK,
    output logic [63:0][5:0] position
);

    logic        write;
    logic        write_clock;
    logic        scan_clock;
    logic        scanning;
    logic [5:0]  scan_index;
    logic [63:0] seen;
    logic [63:0] seen_next;

    // Accept writes only between conversions
    assign write = ORD_WE && !EN;

    // Clock the gated registers during reset as well, because a simulator that
    // holds RST_N low from time zero gives them no reset edge.
    clock_gate write_gate (
        .CLK    (CLK),
        .ENABLE (write || !RST_N),
        .GCLK   (write_clock)
    );

    // Store positions, reset to the fixed order
    always_ff @(posedge write_clock or negedge RST_N) begin
        if (!RST_N) begin
            for (int u = 0; u < 64; u++) position[u] <= 6'(u);
        end else begin
            position[ORD_ADDR] <= ORD_WDATA;
        end
    end

    assign ORD_RDATA = position[ORD_ADDR];

    // Scan for a permutation after the last write
    // Each write restarts the scan, and ORD_OK rises on the 64th rising edge
    // after the edge that took the last write.
    clock_gate scan_gate (
        .CLK    (CLK),
        .ENABLE (write || scanning || !RST_N),
        .GCLK   (scan_clock)
    );

    assign seen_next = seen | (64'd1 << position[scan_index]);

    always_ff @(posedge scan_clock or negedge RST_N) begin
        if (!RST_N) begin
            scanning   <= 1'b0;
            scan_index <= 6'd0;
            seen       <= 64'd0;
            ORD_OK     <= 1'b1;
        end else if (write) begin
            scanning   <= 1'b1;
            scan_index <= 6'd0;
            seen       <= 64'd0;
            ORD_OK     <= 1'b0;
        end else begin
            seen       <= seen_next;
            scan_index <= scan_index + 6'd1;
            if (scan_index == 6'd63) begin
                scanning <= 1'b0;
                ORD_OK   <= &seen_next;
            end
        end
    end

endmodule
