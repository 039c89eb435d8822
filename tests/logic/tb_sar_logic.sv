// SAR logic testbench

`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real HALF_PERIOD = 156.25;
    localparam real INPUT_DELAY = 20.0;
    localparam real CHECK_DELAY = 10.0;
    localparam int  SCAN_LATENCY = 64;

    // Device ports
    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic [1:0]  ROT_MODE = 2'd0;
    logic        ORD_WE = 1'b0;
    logic [5:0]  ORD_ADDR = 6'd0;
    logic [5:0]  ORD_WDATA = 6'd0;
    logic        CMP = 1'b0;
    logic        SAMPLE;
    logic        TOP;
    logic        CMPCLK;
    logic [63:0] UP_P;
    logic [63:0] UP_N;
    logic [15:0] TAP;
    logic [9:0]  DOUT;
    logic        DVALID;
    logic [5:0]  ORD_RDATA;
    logic        ORD_OK;

    sar_logic dut (.*);

    // Second device held in reset from time zero, so it never sees a reset edge
    logic        power_up_rst_n = 1'b0;
    logic        power_up_sample;
    logic        power_up_top;
    logic        power_up_cmpclk;
    logic [63:0] power_up_up_p;
    logic [63:0] power_up_up_n;
    logic [15:0] power_up_tap;
    logic [9:0]  power_up_dout;
    logic        power_up_dvalid;
    logic [5:0]  power_up_rdata;
    logic        power_up_ok;

    sar_logic power_up (
        .CLK       (CLK),
        .RST_N     (power_up_rst_n),
        .EN        (1'b0),
        .ROT_MODE  (2'd0),
        .ORD_WE    (1'b0),
        .ORD_ADDR  (ORD_ADDR),
        .ORD_WDATA (6'd0),
        .CMP       (1'b0),
        .SAMPLE    (power_up_sample),
        .TOP       (power_up_top),
        .CMPCLK    (power_up_cmpclk),
        .UP_P      (power_up_up_p),
        .UP_N      (power_up_up_n),
        .TAP       (power_up_tap),
        .DOUT      (power_up_dout),
        .DVALID    (power_up_dvalid),
        .ORD_RDATA (power_up_rdata),
        .ORD_OK    (power_up_ok)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    // Case bookkeeping
    string case_name = "";
    int    case_errors = 0;
    int    cases_passed = 0;
    int    cases_failed = 0;

    task automatic error(input string message);
        case_errors++;
        if (case_errors <= 8) $display("ERROR %0t [%s] %s", $time, case_name, message);
    endtask

    task automatic start_case(input string name);
        case_name   = name;
        case_errors = 0;
        $display("RUN  %s", name);
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            cases_passed++;
            $display("PASS %s", case_name);
        end else begin
            cases_failed++;
            $display("FAIL %s (%0d errors)", case_name, case_errors);
        end
        case_name = "";
    endtask

    // Ideal differential DAC and comparator
    // The input and the DAC level are kept in half-LSB units, so a code centre
    // is odd and a decision level is even and the comparator never ties.
    int input_half_lsb = 1;

    function automatic int dac_half_lsb();
        int taps;
        int lsb_tap;

        taps    = 0;
        lsb_tap = 0;
        for (int l = 0; l < 16; l++) begin
            if (TAP[l]) begin
                taps++;
                lsb_tap = l;
            end
        end
        if (taps != 1) return 100000;
        return 16 * ($countones(UP_P) - $countones(UP_N)) + lsb_tap - (16 - lsb_tap);
    endfunction

    always @(posedge CMPCLK) begin
        #2;
        CMP = input_half_lsb > dac_half_lsb();
    end

    function automatic int expected_code(input int half_lsb);
        int code;

        code = (half_lsb + 1024) >>> 1;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // Reference model of the order register
    int  order_model [64];
    bit  order_ok_model;
    int  scan_count;
    bit  scan_pending;

    function automatic bit order_is_permutation();
        bit seen [64];

        foreach (seen[p]) seen[p] = 0;
        foreach (order_model[u]) seen[order_model[u]] = 1;
        foreach (seen[p]) if (!seen[p]) return 0;
        return 1;
    endfunction

    // Expected unit switches for a trial code
    function automatic int slot_weight(input int position, input int rotation_state);
        int role;
        int offset;

        role   = (position / 16 + rotation_state) % 4;
        offset = position % 16;
        if (role < 2) return 32;
        if (role == 2) return 16;
        if (offset < 8) return 8;
        if (offset < 12) return 4;
        if (offset < 14) return 2;
        if (offset == 14) return 1;
        return 0;
    endfunction

    task automatic expected_switches(input int code, input bit written, input int rotation_state,
                                     output logic [63:0] up_p, output logic [63:0] up_n);
        int weight;
        int position;

        for (int u = 0; u < 64; u++) begin
            position = written ? order_model[u] : u;
            weight   = slot_weight(position, rotation_state);
            up_p[u]  = weight != 0 && ((code >> 4) & weight) != 0;
            up_n[u]  = weight != 0 && ((code >> 4) & weight) == 0;
        end
    endtask

    // Reference model of the frame
    bit running_model;
    int cycle_model;
    int trial_model;
    bit hold_model;
    int rotation_model;
    bit descending_model;
    bit written_model;
    bit rotation_known;
    int frames_done;
    bit dvalid_model;
    bit sample_late_model;
    int last_code;
    int random_steps [4];

    function automatic bit any_unknown();
        return (^{SAMPLE, TOP, CMPCLK, UP_P, UP_N, TAP, DOUT, DVALID, ORD_RDATA, ORD_OK}) === 1'bx;
    endfunction

    task automatic reset_model();
        foreach (order_model[u]) order_model[u] = u;
        order_ok_model   = 1;
        scan_pending     = 0;
        scan_count       = 0;
        running_model    = 0;
        cycle_model      = 15;
        hold_model       = 0;
        sample_late_model = 0;
        trial_model      = 512;
        rotation_model   = 0;
        descending_model = 0;
        written_model    = 0;
        rotation_known   = 1;
    endtask

    task automatic step_rotation(input int mode);
        case (mode)
            0: rotation_model = 0;
            1: rotation_model = (rotation_model + 1) % 4;
            2: rotation_known = 0;
            3: begin
                if (!descending_model && rotation_model == 3) begin
                    rotation_model   = 2;
                    descending_model = 1;
                end else if (descending_model && rotation_model == 0) begin
                    rotation_model   = 1;
                    descending_model = 0;
                end else begin
                    rotation_model = descending_model ? rotation_model - 1 : rotation_model + 1;
                end
            end
        endcase
    endtask

    // Learn a pseudo-random rotation from the first trial
    task automatic learn_rotation();
        logic [63:0] up_p;
        logic [63:0] up_n;
        int          found;
        int          step;

        found = -1;
        for (int r = 0; r < 4; r++) begin
            expected_switches(512, written_model, r, up_p, up_n);
            if (up_p === UP_P && up_n === UP_N && found < 0) found = r;
        end
        if (found < 0) begin
            error("first trial matches no rotation state");
            return;
        end
        step = (found - rotation_model + 4) % 4;
        if (step == 0) error("pseudo-random rotation did not step");
        random_steps[step]++;
        rotation_model = found;
        rotation_known = 1;
    endtask

    // Advance the model on rising edges
    always @(posedge CLK) begin
        dvalid_model = 0;
        if (RST_N) begin
            if (ORD_WE && !EN) begin
                order_model[ORD_ADDR] = ORD_WDATA;
                order_ok_model = 0;
                scan_pending   = 1;
                scan_count     = 0;
            end else if (scan_pending) begin
                scan_count++;
                if (scan_count == SCAN_LATENCY) begin
                    scan_pending   = 0;
                    order_ok_model = order_is_permutation();
                end
            end

            if (!EN) begin
                running_model = 0;
                cycle_model   = 15;
            end else if (!running_model) begin
                running_model    = 1;
                cycle_model      = 15;
                rotation_model   = 0;
                descending_model = 0;
                rotation_known   = 1;
                written_model    = dut.ORD_OK;
            end else begin
                if (cycle_model == 14) begin
                    last_code = trial_model;
                    frames_done++;
                    dvalid_model = 1;
                    written_model = dut.ORD_OK;
                    step_rotation(ROT_MODE);
                end
                cycle_model = (cycle_model + 1) % 16;
            end
        end

        #(CHECK_DELAY);
        if (RST_N) check_rising();
    end

    // Advance the model on falling edges
    always @(negedge CLK) begin
        if (RST_N) begin
            sample_late_model = running_model && (cycle_model == 15 || cycle_model <= 3);
            if (!running_model) begin
                hold_model  = 0;
                trial_model = 512;
            end else if (cycle_model == 4) begin
                hold_model = 1;
            end else if (cycle_model >= 5 && cycle_model <= 14) begin
                int bit_index;

                bit_index = 14 - cycle_model;
                if (CMP) trial_model |= 1 << bit_index;
                else trial_model &= ~(1 << bit_index);
                if (bit_index > 0) trial_model |= 1 << (bit_index - 1);
                if (cycle_model == 14) hold_model = 0;
            end else if (cycle_model == 15) begin
                trial_model = 512;
            end
        end

        #(CHECK_DELAY);
        if (RST_N) check_falling();
    end

    task automatic check_rising();
        bit top_expected;
        bit compare_expected;

        if (any_unknown()) error("unknown output after a rising edge");
        top_expected     = running_model && (cycle_model == 15 || cycle_model <= 3);
        compare_expected = running_model && cycle_model >= 5 && cycle_model <= 14;
        if (TOP !== top_expected) error($sformatf("TOP %b in cycle %0d", TOP, cycle_model));
        if (SAMPLE !== (top_expected || sample_late_model))
            error($sformatf("SAMPLE %b in cycle %0d", SAMPLE, cycle_model));
        if (CMPCLK !== compare_expected) error($sformatf("CMPCLK %b in cycle %0d", CMPCLK, cycle_model));
        if (DVALID !== (dvalid_model))
            error($sformatf("DVALID %b in cycle %0d", DVALID, cycle_model));
        if (ORD_OK !== order_ok_model) error($sformatf("ORD_OK %b, expected %b", ORD_OK, order_ok_model));
        if (DVALID === 1'b1) check_result();
        check_switches();
    endtask

    task automatic check_falling();
        if (any_unknown()) error("unknown output after a falling edge");
        if (CMPCLK !== 1'b0) error("CMPCLK high while CLK is low");
        if (SAMPLE !== sample_late_model)
            error($sformatf("SAMPLE %b after the fall in cycle %0d", SAMPLE, cycle_model));
        if (running_model && cycle_model == 4 && !rotation_known) learn_rotation();
        check_switches();
    endtask

    task automatic check_switches();
        logic [63:0] up_p;
        logic [63:0] up_n;

        if (SAMPLE === 1'b1 && (UP_P !== 64'd0 || UP_N !== 64'd0)) error("a unit is up while SAMPLE is high");
        if (!hold_model) begin
            if (UP_P !== 64'd0 || UP_N !== 64'd0) error("a unit is up outside a conversion");
            if (TAP !== 16'h0100) error($sformatf("TAP %h outside a conversion", TAP));
            return;
        end
        if (!rotation_known) return;
        expected_switches(trial_model, written_model, rotation_model, up_p, up_n);
        if (UP_P !== up_p || UP_N !== up_n)
            error($sformatf("switches for trial %0d differ (rotation %0d, written order %b)",
                            trial_model, rotation_model, written_model));
        if (TAP !== 16'd1 << (trial_model % 16)) error($sformatf("TAP %h for trial %0d", TAP, trial_model));
    endtask

    // Results
    int results [$];

    task automatic check_result();
        if (DOUT !== 10'(last_code)) error($sformatf("DOUT %0d, comparator decided %0d", DOUT, last_code));
        results.push_back(DOUT);
    endtask

    // Stimulus helpers
    task automatic next_edge();
        @(posedge CLK);
        #(INPUT_DELAY);
    endtask

    task automatic cycles(input int count);
        repeat (count) next_edge();
    endtask

    task automatic apply_reset();
        #(INPUT_DELAY);
        RST_N = 1'b0;
        EN    = 1'b0;
        ORD_WE = 1'b0;
        reset_model();
        frames_done = 0;
        #1;
        if (any_unknown()) error("unknown output in reset");
        cycles(3);
        RST_N = 1'b1;
        next_edge();
    endtask

    task automatic write_entry(input int address, input int data);
        ORD_WE    = 1'b1;
        ORD_ADDR  = 6'(address);
        ORD_WDATA = 6'(data);
        next_edge();
        ORD_WE = 1'b0;
    endtask

    task automatic write_order(input logic [63:0][5:0] positions, input int count);
        for (int u = 0; u < count; u++) write_entry(u, positions[u]);
    endtask

    task automatic read_back(input logic [63:0][5:0] expected);
        for (int u = 0; u < 64; u++) begin
            ORD_ADDR = 6'(u);
            #5;
            if (ORD_RDATA !== 6'(expected[u]))
                error($sformatf("slot %0d reads %0d, expected %0d", u, ORD_RDATA, expected[u]));
        end
    endtask

    // Convert a list of inputs, one a frame, and check each code
    int frame_inputs [$];

    task automatic convert(input int mode);
        int done;

        ROT_MODE = 2'(mode);
        results.delete();
        foreach (random_steps[s]) random_steps[s] = 0;
        input_half_lsb = frame_inputs[0];
        EN = 1'b1;
        done = frames_done;
        foreach (frame_inputs[i]) begin
            input_half_lsb = frame_inputs[i];
            while (frames_done == done + i) next_edge();
        end
        next_edge();
        EN = 1'b0;
        cycles(2);
        if (results.size() != frame_inputs.size())
            error($sformatf("%0d codes for %0d inputs", results.size(), frame_inputs.size()));
        foreach (results[i]) begin
            if (i < frame_inputs.size() && results[i] != expected_code(frame_inputs[i]))
                error($sformatf("input %0d half-LSB gave code %0d, expected %0d",
                                frame_inputs[i], results[i], expected_code(frame_inputs[i])));
        end
        if (mode == 2 && frame_inputs.size() > 8) begin
            int distinct;

            distinct = 0;
            for (int s = 1; s < 4; s++) if (random_steps[s] > 0) distinct++;
            if (distinct < 2) error("pseudo-random rotation used a single step size");
        end
        $display("     %0d frames converted in ROT_MODE %0d", results.size(), mode);
    endtask

    function automatic int centre(input int code);
        return 2 * code - 1023;
    endfunction

    // Test orders
    logic [63:0][5:0] sorted_order;
    logic [63:0][5:0] identity_order;
    int known_inputs [$];

    initial begin
        logic [63:0][5:0] duplicate_order;

        for (int u = 0; u < 64; u++) begin
            sorted_order[u]   = 6'((u * 37 + 11) % 64);
            identity_order[u] = 6'(u);
        end
        known_inputs = '{centre(0), centre(1), centre(31), centre(170), centre(341), centre(500),
                         centre(511), centre(512), centre(523), centre(683), centre(854), centre(992),
                         centre(1022), centre(1023), -1500, 1500, 1, -1};

        $timeformat(-9, 1, " ns", 0);
        $display("SAR logic testbench");

        start_case("reset state");
        apply_reset();
        if (SAMPLE !== 0 || TOP !== 0 || CMPCLK !== 0 || DVALID !== 0 || ORD_OK !== 1)
            error("idle outputs wrong after reset");
        read_back(identity_order);
        end_case();

        start_case("reset held from time zero");
        power_up_rst_n = 1'b1;
        #1;
        if ((^{power_up_sample, power_up_top, power_up_cmpclk, power_up_up_p, power_up_up_n, power_up_tap,
               power_up_dout, power_up_dvalid, power_up_rdata, power_up_ok}) === 1'bx)
            error("unknown output after a reset without an edge");
        if (power_up_ok !== 1'b1 || power_up_tap !== 16'h0100 || power_up_dout !== 10'd0)
            error("idle outputs wrong after a reset without an edge");
        for (int u = 0; u < 64; u++) begin
            ORD_ADDR = 6'(u);
            #1;
            if (power_up_rdata !== 6'(u)) error($sformatf("slot %0d reads %0d after a reset without an edge", u, power_up_rdata));
        end
        if (dut.ctrl.lfsr !== power_up.ctrl.lfsr) error("LFSR not at its seed after a reset without an edge");
        end_case();

        start_case("known answers, fixed order, ROT_MODE 0");
        frame_inputs = known_inputs;
        convert(0);
        end_case();

        start_case("full order write and read-back");
        write_order(sorted_order, 64);
        if (ORD_OK !== 0) error("ORD_OK high during the scan");
        read_back(sorted_order);
        cycles(SCAN_LATENCY);
        if (ORD_OK !== 1) error("ORD_OK low after the scan");
        end_case();

        for (int mode = 0; mode < 4; mode++) begin
            start_case($sformatf("known answers, written order, ROT_MODE %0d", mode));
            frame_inputs = known_inputs;
            convert(mode);
            if (written_model !== 1) error("written order not in use");
            end_case();
        end

        start_case("write while EN is high");
        EN = 1'b1;
        cycles(3);
        for (int u = 0; u < 8; u++) write_entry(u, 63 - u);
        cycles(20);
        EN = 1'b0;
        cycles(2);
        read_back(sorted_order);
        if (ORD_OK !== 1) error("ORD_OK dropped");
        frame_inputs = '{centre(100), centre(900)};
        convert(1);
        end_case();

        start_case("partial write of 40 entries");
        apply_reset();
        write_order(sorted_order, 40);
        cycles(SCAN_LATENCY + 4);
        if (ORD_OK !== 0) error("ORD_OK high after a partial write");
        frame_inputs = '{centre(5), centre(333), centre(777)};
        convert(1);
        if (written_model !== 0) error("partial order in use");
        end_case();

        start_case("duplicate position");
        write_order(sorted_order, 64);
        cycles(SCAN_LATENCY + 1);
        if (ORD_OK !== 1) error("ORD_OK low after a full write");
        duplicate_order = sorted_order;
        duplicate_order[5] = sorted_order[9];
        write_entry(5, duplicate_order[5]);
        cycles(SCAN_LATENCY + 1);
        if (ORD_OK !== 0) error("ORD_OK high with a duplicate");
        read_back(duplicate_order);
        frame_inputs = '{centre(64), centre(960), centre(512)};
        convert(1);
        if (written_model !== 0) error("order with a duplicate in use");
        write_entry(5, sorted_order[5]);
        cycles(SCAN_LATENCY + 1);
        if (ORD_OK !== 1) error("ORD_OK low after the repair");
        frame_inputs = '{centre(64), centre(960)};
        convert(3);
        if (written_model !== 1) error("repaired order not in use");
        end_case();

        start_case("EN falling inside a frame");
        ROT_MODE = 2'd1;
        input_half_lsb = centre(300);
        EN = 1'b1;
        cycles(9);
        EN = 1'b0;
        cycles(4);
        frame_inputs = '{centre(700), centre(20)};
        convert(1);
        end_case();

        start_case("reset inside a conversion");
        EN = 1'b1;
        cycles(7);
        #40;
        RST_N = 1'b0;
        EN = 1'b0;
        #1;
        reset_model();
        if (any_unknown()) error("unknown output in reset");
        if (SAMPLE !== 0 || TOP !== 0 || CMPCLK !== 0 || UP_P !== 0 || UP_N !== 0 || TAP !== 16'h0100
            || DVALID !== 0 || ORD_OK !== 1)
            error($sformatf("outputs not idle in reset (SAMPLE %b TOP %b CMPCLK %b TAP %h DVALID %b ORD_OK %b)",
                            SAMPLE, TOP, CMPCLK, TAP, DVALID, ORD_OK));
        cycles(2);
        RST_N = 1'b1;
        cycles(2);
        read_back(identity_order);
        frame_inputs = '{centre(411)};
        convert(0);
        end_case();

        $display("%0d passed, %0d failed", cases_passed, cases_failed);
        $finish(0);
    end

endmodule
