// Conversion bench host

// Ports are 17 to 32 bits wide, so that Verilator keeps their declaration
// order and the ngspice Verilator shim can carry them.
module conversion_host (
    input  logic [19:0] observed,
    input  logic [31:0] up_p_high,
    input  logic [31:0] up_p_low,
    input  logic [31:0] up_n_high,
    input  logic [31:0] up_n_low,
    output logic [17:0] drive
);

    `include "order_table.svh"

    localparam int RESET_EDGE = 1;
    localparam int RELEASE_EDGE = 3;
    localparam int WRITE_EDGE = 4;
    localparam int READ_EDGE = WRITE_EDGE + 64;
    localparam int ENABLE_EDGE = READ_EDGE + 65;
    localparam int SAMPLE_EDGE = ENABLE_EDGE + 6;
    localparam int TRIAL_EDGE = SAMPLE_EDGE + 1;
    localparam int VALID_EDGE = SAMPLE_EDGE + 11;

    logic        clk;
    logic        top;
    logic        dvalid;
    logic        ord_ok;
    logic [5:0]  ord_rdata;
    logic [9:0]  dout;
    logic [63:0] up_p;
    logic [63:0] up_n;

    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [1:0]  rot_mode = 2'd0;
    logic        ord_we = 1'b0;
    logic [5:0]  ord_addr = 6'd0;
    logic [5:0]  ord_wdata = 6'd0;
    logic        err = 1'b0;
    int          edge_count = 0;
    int          frame = 0;
    logic [127:0] expected_trial;

    assign {clk, top, dvalid, ord_ok, ord_rdata, dout} = observed;
    assign up_p = {up_p_high, up_p_low};
    assign up_n = {up_n_high, up_n_low};
    assign drive = {rst_n, en, rot_mode, ord_we, ord_addr, ord_wdata, err};

    // Expected switches of trial 512 in rotation state 0
    function automatic logic [127:0] first_trial();
        logic [63:0] expected_p;
        logic [63:0] expected_n;
        int          group;
        int          offset;

        for (int u = 0; u < 64; u++) begin
            group         = int'(ORDER_POSITION[u]) / 16;
            offset        = int'(ORDER_POSITION[u]) % 16;
            expected_p[u] = group < 2;
            expected_n[u] = group >= 2 && !(group == 3 && offset == 15);
        end
        return {expected_p, expected_n};
    endfunction

    assign expected_trial = first_trial();

    // Every error line starts on a new line, because ngspice writes its
    // progress to the same stream without a line end.
    always_ff @(posedge clk) begin
        int now;

        now = edge_count + 1;
        edge_count <= now;

        // Reset the logic
        if (now == RESET_EDGE) rst_n <= 1'b0;
        if (now == RELEASE_EDGE) begin
            rst_n <= 1'b1;
            $display("host: reset released at rising edge %0d", now);
        end

        // Write the order
        if (now >= WRITE_EDGE && now < READ_EDGE) begin
            ord_we    <= 1'b1;
            ord_addr  <= 6'(now - WRITE_EDGE);
            ord_wdata <= ORDER_POSITION[now - WRITE_EDGE];
        end

        // Read every entry back
        if (now >= READ_EDGE && now < READ_EDGE + 64) begin
            ord_we   <= 1'b0;
            ord_addr <= 6'(now - READ_EDGE);
        end
        if (now > READ_EDGE && now <= READ_EDGE + 64 && ord_rdata != ORDER_POSITION[now - READ_EDGE - 1]) begin
            err <= 1'b1;
            $display("\nERROR host: slot %0d reads back %0d, written %0d",
                     now - READ_EDGE - 1, ord_rdata, ORDER_POSITION[now - READ_EDGE - 1]);
        end
        if (now == READ_EDGE + 64) $display("host: order written and read back");

        // Start converting with the groups held
        if (now == ENABLE_EDGE) begin
            if (!ord_ok) begin
                err <= 1'b1;
                $display("\nERROR host: ORD_OK low at rising edge %0d", now);
            end
            en       <= 1'b1;
            rot_mode <= 2'd0;
            $display("host: EN raised after rising edge %0d", now);
        end

        // Check the sampling instant and the first trial
        if (now == SAMPLE_EDGE && !top) begin
            err <= 1'b1;
            $display("\nERROR host: TOP low before rising edge %0d", now);
        end
        if (now == TRIAL_EDGE) begin
            if (top) begin
                err <= 1'b1;
                $display("\nERROR host: TOP still high at rising edge %0d", now);
            end
            if ({up_p, up_n} !== expected_trial) begin
                err <= 1'b1;
                $display("\nERROR host: first trial UP_P %h UP_N %h, expected UP_P %h UP_N %h",
                         up_p, up_n, expected_trial[127:64], expected_trial[63:0]);
            end else begin
                $display("host: first trial matches the written order");
            end
            rot_mode <= 2'd2;
        end

        // Report every code
        // DVALID rises just after its edge, so it is seen high at the next one.
        if (now > VALID_EDGE && (now - VALID_EDGE) % 16 == 1) begin
            if (!dvalid) begin
                err <= 1'b1;
                $display("\nERROR host: DVALID low after rising edge %0d", now - 1);
            end else begin
                $display("host: frame %0d DOUT %0d", frame, dout);
                frame <= frame + 1;
            end
        end else if (dvalid) begin
            err <= 1'b1;
            $display("\nERROR host: DVALID high after rising edge %0d", now - 1);
        end
    end

endmodule
