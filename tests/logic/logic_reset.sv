// SAR logic reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD = 156.25;
    localparam int  OUTPUT_BITS = 171;
    localparam int  RESET_CYCLES = 5;
    localparam int  WATCHDOG_CYCLES = 400;

    // Initialise RST_N in its declaration, because Icarus then gives the
    // flops no negedge event at time zero. Only the clock can reset them.
    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        EN = 1'b0;
    logic [1:0]  ROT_MODE = 2'd2;
    logic        ORD_WE = 1'b0;
    logic [5:0]  ORD_ADDR = 6'd0;
    logic [5:0]  ORD_WDATA = 6'd0;
    logic        CMP = 1'bx;
    logic        MEAS = 1'b0;
    logic        SAMPLE;
    logic        TOP;
    logic        CMPCLK;
    logic [63:0] UP_P;
    logic [63:0] UP_N;
    logic [15:0] TAP;
    logic [3:0]  DTH_S;
    logic [1:0]  DTH_M;
    logic [9:0]  DOUT;
    logic        DVALID;
    logic [5:0]  ORD_RDATA;
    logic        ORD_OK;

    sar_logic dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    // Stop a run that overstays its cycle count
    initial begin
        #(2.0 * HALF_PERIOD * WATCHDOG_CYCLES);
        $fatal(1, "logic_reset: no result after %0d cycles", WATCHDOG_CYCLES);
    end

    // Model the comparator latch, which is unknown until its first decision
    int decisions = 0;

    always @(posedge CMPCLK) begin
        #5;
        CMP = decisions[0] ^ decisions[2];
        decisions++;
    end

    // Collect unknown output bits
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     samples = 0;

    assign outputs = {SAMPLE, TOP, CMPCLK, UP_P, UP_N, TAP, DTH_S, DTH_M, DOUT, DVALID, ORD_RDATA, ORD_OK};

    task automatic take_sample();
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown_seen[b] = 1'b1;
        samples++;
    endtask

    // Sample after both edges, with ORD_ADDR stepping through every entry
    task automatic sample_cycles(input int count);
        repeat (count) begin
            @(posedge CLK);
            #10;
            take_sample();
            ORD_ADDR = ORD_ADDR + 6'd1;
            @(negedge CLK);
            #10;
            take_sample();
            ORD_ADDR = ORD_ADDR + 6'd1;
        end
    endtask

    // Name each unknown bit
    task automatic list_unknown();
        string names [12] = '{"SAMPLE", "TOP", "CMPCLK", "UP_P", "UP_N", "TAP", "DTH_S", "DTH_M", "DOUT", "DVALID",
                              "ORD_RDATA", "ORD_OK"};
        int    widths [12] = '{1, 1, 1, 64, 64, 16, 4, 2, 10, 1, 6, 1};
        int    top_bit;

        top_bit = OUTPUT_BITS;
        foreach (names[n]) begin
            top_bit -= widths[n];
            for (int b = widths[n] - 1; b >= 0; b--) begin
                if (unknown_seen[top_bit + b]) begin
                    if (widths[n] == 1) $display("logic_reset: %s unknown", names[n]);
                    else $display("logic_reset: %s[%0d] unknown", names[n], b);
                end
            end
        end
    endtask

    task automatic report(input string phase);
        $display("logic_reset: %-24s %4d samples, %3d of %0d output bits unknown so far",
                 phase, samples, $countones(unknown_seen), OUTPUT_BITS);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("logic_reset: RST_N low from time zero, clock running");
        repeat (RESET_CYCLES) @(posedge CLK);

        // Release between edges
        @(negedge CLK);
        #40;
        RST_N = 1'b1;
        $display("logic_reset: RST_N released at %t", $realtime);
        #1;
        take_sample();
        report("at release");

        sample_cycles(32);
        report("EN low, 2 frames");

        EN = 1'b1;
        sample_cycles(48);
        report("EN high, 3 frames");

        MEAS = 1'b1;
        sample_cycles(64);
        report("MEAS high, 4 frames");

        EN = 1'b0;
        sample_cycles(16);
        report("EN low again, 1 frame");

        list_unknown();
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
