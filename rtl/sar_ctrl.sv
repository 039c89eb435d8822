// SAR frame sequencer

module sar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] ROT_MODE,
    input  logic       CMP,
    input  logic       MEAS,
    input  logic       order_ok,
    output logic       SAMPLE,
    output logic       TOP,
    output logic       CMPCLK,
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic       hold,
    output logic [9:0] trial_code,
    output logic [1:0] rotation,
    output logic       use_written_order,
    output logic       meas_frame,
    output logic       exchange,
    output logic [2:0] dither_step
);

    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [9:0]  FIRST_TRIAL = 10'd512;

    logic        running;
    logic [3:0]  frame_cycle;
    logic        sample_late;
    logic        frame_edge;
    logic        frame_clock;
    logic        compare_window;
    logic        compare_clock;
    logic        descending;
    logic        next_descending;
    logic [1:0]  next_rotation;
    logic [1:0]  random_step;
    logic [15:0] lfsr;
    logic [15:0] next_lfsr;
    logic [3:0]  bit_index;
    logic [3:0]  meas_count;

    // Count the frame on rising edges
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running     <= 1'b0;
            frame_cycle <= 4'd15;
            TOP         <= 1'b0;
            DVALID      <= 1'b0;
        end else if (!EN) begin
            running     <= 1'b0;
            frame_cycle <= 4'd15;
            TOP         <= 1'b0;
            DVALID      <= 1'b0;
        end else if (!running) begin
            running     <= 1'b1;
            frame_cycle <= 4'd15;
            TOP         <= 1'b1;
            DVALID      <= 1'b0;
        end else begin
            frame_cycle <= frame_cycle + 4'd1;
            TOP         <= (frame_cycle >= 4'd14) || (frame_cycle <= 4'd2);
            DVALID      <= (frame_cycle == 4'd14);
        end
    end

    // Decide and apply trials on falling edges
    assign bit_index = 4'd14 - frame_cycle;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sample_late <= 1'b0;
            hold        <= 1'b0;
            trial_code  <= FIRST_TRIAL;
        end else begin
            sample_late <= TOP;
            if (!running) begin
                hold       <= 1'b0;
                trial_code <= FIRST_TRIAL;
            end else if (frame_cycle == 4'd4) begin
                hold <= 1'b1;
            end else if (frame_cycle >= 4'd5 && frame_cycle <= 4'd14) begin
                for (int i = 0; i < 10; i++) begin
                    if (bit_index == 4'(i)) trial_code[i] <= CMP;
                    if (bit_index == 4'(i + 1)) trial_code[i] <= 1'b1;
                end
                if (frame_cycle == 4'd14) hold <= 1'b0;
            end else if (frame_cycle == 4'd15) begin
                trial_code <= FIRST_TRIAL;
            end
        end
    end

    // Stretch SAMPLE to the falling edge after TOP
    assign SAMPLE = TOP | sample_late;

    // Gate the comparator clock for cycles 5 to 14
    assign compare_window = EN && running && frame_cycle >= 4'd4 && frame_cycle <= 4'd13;

    clock_gate compare_gate (
        .CLK    (CLK),
        .ENABLE (compare_window),
        .GCLK   (compare_clock)
    );

    // Cut a pulse short on reset, because the gate latch has no reset
    assign CMPCLK = compare_clock && running;

    // Step the LFSR (x^16 + x^15 + x^13 + x^4 + 1) four places a frame
    function automatic logic [15:0] lfsr_shift(input logic [15:0] value);
        return {value[14:0], value[15] ^ value[14] ^ value[12] ^ value[3]};
    endfunction

    assign next_lfsr = lfsr_shift(lfsr_shift(lfsr_shift(lfsr_shift(lfsr))));

    assign random_step = 2'd1 + 2'(lfsr[3:0] % 4'd3);

    // Choose the next rotation state
    always_comb begin
        next_rotation   = 2'd0;
        next_descending = 1'b0;
        case (ROT_MODE)
            2'd0: next_rotation = 2'd0;
            2'd1: next_rotation = rotation + 2'd1;
            2'd2: next_rotation = rotation + random_step;
            2'd3: begin
                if (!descending && rotation == 2'd3) begin
                    next_rotation   = 2'd2;
                    next_descending = 1'b1;
                end else if (descending && rotation == 2'd0) begin
                    next_rotation   = 2'd1;
                    next_descending = 1'b0;
                end else begin
                    next_rotation   = descending ? rotation - 2'd1 : rotation + 2'd1;
                    next_descending = descending;
                end
            end
        endcase
    end

    // Clock the frame registers once a frame; MEAS is taken here, so a frame
    // is wholly a conversion or wholly a measurement
    // Run this clock during reset too, as in the order register
    assign frame_edge = !RST_N || (EN && (!running || frame_cycle == 4'd14));

    clock_gate frame_gate (
        .CLK    (CLK),
        .ENABLE (frame_edge),
        .GCLK   (frame_clock)
    );

    always_ff @(posedge frame_clock or negedge RST_N) begin
        if (!RST_N) begin
            DOUT              <= 10'd0;
            rotation          <= 2'd0;
            descending        <= 1'b0;
            lfsr              <= LFSR_SEED;
            use_written_order <= 1'b0;
            meas_frame        <= 1'b0;
            meas_count        <= 4'd0;
        end else if (!running) begin
            rotation          <= 2'd0;
            descending        <= 1'b0;
            use_written_order <= order_ok;
            meas_frame        <= MEAS;
            meas_count        <= 4'd0;
        end else begin
            DOUT              <= trial_code;
            rotation          <= next_rotation;
            descending        <= next_descending;
            lfsr              <= next_lfsr;
            use_written_order <= order_ok;
            meas_frame        <= MEAS;
            // Count the completed frames of a run of measurement frames
            meas_count        <= (meas_frame && MEAS) ? meas_count + 4'd1 : 4'd0;
        end
    end

    // Measurement frames alternate A and B (positions 0 and 62 exchanged in
    // B) and step the dither once every A and B pair, eight steps a cycle
    assign exchange    = meas_frame && meas_count[0];
    assign dither_step = meas_frame ? meas_count[3:1] : 3'd0;

endmodule
