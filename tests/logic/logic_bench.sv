// SAR logic bench around the model

`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF_PERIOD = 156.25;
    localparam real INPUT_DELAY = 20.0;
    localparam real CHECK_DELAY = 10.0;
    localparam real VCM = 0.75;
    localparam real LSB = 3.0 / 1024.0;
    localparam int  SCAN_LATENCY = 64;
    localparam int  FRAME_CYCLES = 16;
    localparam int  TRACK_CYCLES = 5;
    localparam int  FRAME_TIMEOUT = 40;
    localparam int  WATCHDOG_CYCLES = 120000;
    localparam int  SINE_FRAMES = 32;
    localparam int  SINE_CYCLES = 5;
    localparam real SINE_PHASE = 0.3;
    localparam int  MEAS_CYCLE = 16;
    localparam int  REFERENCE_SLOT = 62;

    // Model ports
    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic [1:0]  ROT_MODE = 2'd0;
    logic        ORD_WE = 1'b0;
    logic [5:0]  ORD_ADDR = 6'd0;
    logic [5:0]  ORD_WDATA = 6'd0;
    logic        MEAS = 1'b0;
    real         VIN_P = VCM;
    real         VIN_N = VCM;
    logic        SAMPLE;
    logic        TOP;
    logic        CMPCLK;
    logic        CMP;
    logic [63:0] UP_P;
    logic [63:0] UP_N;
    logic [15:0] TAP;
    logic [9:0]  DOUT;
    logic        DVALID;
    logic [5:0]  ORD_RDATA;
    logic        ORD_OK;

    sortdac_model model (.*);

    // The dither selects run inside the model, from the logic to the DAC
    // side, so the bench reads them at the logic instance
    logic [3:0]  DTH_S;
    logic [1:0]  DTH_M;

    assign DTH_S = model.dut.DTH_S;
    assign DTH_M = model.dut.DTH_M;

    // Second model held in reset from time zero, so it never sees a reset edge
    logic        power_up_rst_n = 1'b0;
    real         power_up_vin = VCM;
    logic        power_up_sample;
    logic        power_up_top;
    logic        power_up_cmpclk;
    logic        power_up_cmp;
    logic [63:0] power_up_up_p;
    logic [63:0] power_up_up_n;
    logic [15:0] power_up_tap;
    logic [9:0]  power_up_dout;
    logic        power_up_dvalid;
    logic [5:0]  power_up_rdata;
    logic        power_up_ok;

    sortdac_model power_up (
        .CLK       (CLK),
        .RST_N     (power_up_rst_n),
        .EN        (1'b0),
        .MEAS      (1'b0),
        .ROT_MODE  (2'd0),
        .ORD_WE    (1'b0),
        .ORD_ADDR  (ORD_ADDR),
        .ORD_WDATA (6'd0),
        .VIN_P     (power_up_vin),
        .VIN_N     (power_up_vin),
        .SAMPLE    (power_up_sample),
        .TOP       (power_up_top),
        .CMPCLK    (power_up_cmpclk),
        .CMP       (power_up_cmp),
        .UP_P      (power_up_up_p),
        .UP_N      (power_up_up_n),
        .TAP       (power_up_tap),
        .DOUT      (power_up_dout),
        .DVALID    (power_up_dvalid),
        .ORD_RDATA (power_up_rdata),
        .ORD_OK    (power_up_ok)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    // Stop a run that overstays its cycle count, before it prints a figure
    int clock_cycles = 0;

    always @(posedge CLK) begin
        clock_cycles++;
        if (clock_cycles > WATCHDOG_CYCLES)
            $fatal(1, "logic_bench: still running after %0d cycles", WATCHDOG_CYCLES);
    end

    // Case bookkeeping
    string case_name = "";
    int    case_errors = 0;
    int    cases_passed = 0;
    string failed_cases [$];

    task automatic error(input string message);
        case_errors++;
        if (case_errors <= 8) $display("MISS %0t [%s] %s", $time, case_name, message);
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
            failed_cases.push_back(case_name);
            $display("MISSED %s (%0d mismatches)", case_name, case_errors);
        end
        case_name = "";
    endtask

    // Differential input
    real input_volts = 0.0;

    task automatic set_input(input real volts);
        input_volts = volts;
        VIN_P = VCM + 0.5 * volts;
        VIN_N = VCM - 0.5 * volts;
    endtask

    function automatic real centre(input int code);
        return (real'(code) - 511.5) * LSB;
    endfunction

    function automatic int expected_code(input real volts);
        real code;

        code = $floor(volts / LSB) + 512.0;
        if (code < 0.0) return 0;
        if (code > 1023.0) return 1023;
        return int'(code);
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

    // Expected unit switches in a measurement frame
    task automatic expected_thermometer(input int code, input bit written, input bit exchanged,
                                        output logic [63:0] up_p, output logic [63:0] up_n);
        int position;

        for (int u = 0; u < 64; u++) begin
            position = written ? order_model[u] : u;
            if (exchanged && position == 0) position = REFERENCE_SLOT;
            else if (exchanged && position == REFERENCE_SLOT) position = 0;
            up_p[u] = position != 63 && position < (code >> 4);
            up_n[u] = position != 63 && position >= (code >> 4);
        end
    endtask

    // Expected dither selects
    function automatic logic [5:0] expected_dither(input bit active, input int step);
        if (!active) return {4'b0001, 2'b01};
        return {4'(1 << (step % 4)), (step >= 4) ? 2'b10 : 2'b01};
    endfunction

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
    int rotation_trace [$];
    int fixed_order_frames;
    bit meas_model;
    int meas_count_model;

    function automatic bit any_unknown();
        return (^{SAMPLE, TOP, CMPCLK, UP_P, UP_N, TAP, DTH_S, DTH_M, DOUT, DVALID, ORD_RDATA, ORD_OK}) === 1'bx;
    endfunction

    task automatic reset_model();
        foreach (order_model[u]) order_model[u] = u;
        order_ok_model    = 1;
        scan_pending      = 0;
        scan_count        = 0;
        running_model     = 0;
        cycle_model       = 15;
        hold_model        = 0;
        sample_late_model = 0;
        trial_model       = 512;
        rotation_model    = 0;
        descending_model  = 0;
        written_model     = 0;
        rotation_known    = 1;
        meas_model        = 0;
        meas_count_model  = 0;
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

    // Read the rotation state from the first trial of a frame
    // Trial 512 puts roles 0 and 1 on the P side, and that pair of groups
    // differs for each of the four rotation states.
    task automatic observe_rotation();
        logic [63:0] up_p;
        logic [63:0] up_n;
        int          found;

        found = -1;
        for (int r = 0; r < 4; r++) begin
            expected_switches(512, written_model, r, up_p, up_n);
            if (up_p === UP_P && up_n === UP_N && found < 0) found = r;
        end
        if (found < 0) begin
            error("first trial matches no rotation state");
            return;
        end
        rotation_trace.push_back(found);
        expected_switches(512, 1'b0, found, up_p, up_n);
        if (up_p === UP_P && up_n === UP_N) fixed_order_frames++;
        if (!rotation_known) begin
            rotation_model = found;
            rotation_known = 1;
        end
    endtask

    // Read the exchange and the dither step at the first trial of a
    // measurement frame
    // Trial 512 raises positions 0 to 31, so the slot written at position 0 is
    // up on P and the slot at position 62 is not, and the other way round in a
    // B frame.
    string frame_trace [$];

    function automatic int slot_at(input int position);
        for (int u = 0; u < 64; u++) if ((written_model ? order_model[u] : u) == position) return u;
        return 0;
    endfunction

    function automatic int dither_index();
        int index;

        index = -1;
        for (int t = 0; t < 4; t++) if (DTH_S === 4'(1 << t)) index = t;
        if (index < 0 || (DTH_M !== 2'b01 && DTH_M !== 2'b10)) return -1;
        return index + (DTH_M === 2'b10 ? 4 : 0);
    endfunction

    task automatic observe_measurement();
        logic first;
        logic reference;
        string kind;

        first     = UP_P[slot_at(0)];
        reference = UP_P[slot_at(REFERENCE_SLOT)];
        if (first === 1'b1 && reference === 1'b0) kind = "A";
        else if (first === 1'b0 && reference === 1'b1) kind = "B";
        else kind = "?";
        frame_trace.push_back($sformatf("%s%0d", kind, dither_index()));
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
                written_model    = ORD_OK;
                meas_model       = MEAS;
                meas_count_model = 0;
            end else begin
                if (cycle_model == 14) begin
                    last_code = trial_model;
                    frames_done++;
                    dvalid_model  = 1;
                    written_model = ORD_OK;
                    step_rotation(ROT_MODE);
                    meas_count_model = (meas_model && MEAS) ? (meas_count_model + 1) % MEAS_CYCLE : 0;
                    meas_model       = MEAS;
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
        if (running_model && cycle_model == 4) begin
            if (meas_model) observe_measurement();
            else observe_rotation();
        end
        check_switches();
    endtask

    task automatic check_switches();
        logic [63:0] up_p;
        logic [63:0] up_n;
        logic [5:0]  dither;

        if (SAMPLE === 1'b1 && (UP_P !== 64'd0 || UP_N !== 64'd0)) error("a unit is up while SAMPLE is high");
        dither = expected_dither(hold_model && meas_model, meas_count_model / 2);
        if ({DTH_S, DTH_M} !== dither)
            error($sformatf("DTH_S %b DTH_M %b, expected %b %b (hold %b, measurement %b, count %0d)",
                            DTH_S, DTH_M, dither[5:2], dither[1:0], hold_model, meas_model, meas_count_model));
        if (!hold_model) begin
            if (UP_P !== 64'd0 || UP_N !== 64'd0) error("a unit is up outside a conversion");
            if (TAP !== 16'h0100) error($sformatf("TAP %h outside a conversion", TAP));
            return;
        end
        if (meas_model) begin
            expected_thermometer(trial_model, written_model, meas_count_model % 2, up_p, up_n);
            if (UP_P !== up_p || UP_N !== up_n)
                error($sformatf("thermometer switches for trial %0d differ (count %0d, written order %b)",
                                trial_model, meas_count_model, written_model));
            if (TAP !== 16'd1 << (trial_model % 16)) error($sformatf("TAP %h for trial %0d", TAP, trial_model));
            return;
        end
        if (!rotation_known) return;
        expected_switches(trial_model, written_model, rotation_model, up_p, up_n);
        if (UP_P !== up_p || UP_N !== up_n)
            error($sformatf("switches for trial %0d differ (rotation %0d, written order %b)",
                            trial_model, rotation_model, written_model));
        if (TAP !== 16'd1 << (trial_model % 16)) error($sformatf("TAP %h for trial %0d", TAP, trial_model));
    endtask

    // Record the input at the sampling instant and each result
    real sampled_volts [$];
    int  results [$];

    always @(negedge TOP) if (RST_N) sampled_volts.push_back(input_volts);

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
        RST_N  = 1'b0;
        EN     = 1'b0;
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

    // Wait for the frame after the given count, or give up after a cycle limit
    task automatic wait_frame(input int count, output bit finished);
        int waited;

        waited = 0;
        while (frames_done == count && waited < FRAME_TIMEOUT) begin
            next_edge();
            waited++;
        end
        finished = frames_done != count;
        if (!finished) error($sformatf("no result within %0d cycles", FRAME_TIMEOUT));
    endtask

    // Check the observed rotation states against the mode's sequence
    task automatic check_rotation_trace(input int mode);
        int    triangle [6] = '{0, 1, 2, 3, 2, 1};
        int    step_count [4] = '{0, 0, 0, 0};
        int    sizes_used;
        int    expected;
        int    step;
        string shown;

        shown = "";
        foreach (rotation_trace[i]) begin
            if (i < 16) shown = {shown, $sformatf(" %0d", rotation_trace[i])};
            if (mode == 2 && i > 0) begin
                step = (rotation_trace[i] - rotation_trace[i - 1] + 4) % 4;
                step_count[step]++;
                if (step == 0) error($sformatf("pseudo-random rotation did not step in frame %0d", i));
                continue;
            end
            case (mode)
                1: expected = i % 4;
                3: expected = triangle[i % 6];
                default: expected = 0;
            endcase
            if (rotation_trace[i] != expected)
                error($sformatf("frame %0d in rotation state %0d, expected %0d", i, rotation_trace[i], expected));
        end

        if (mode == 2) begin
            sizes_used = 0;
            for (int s = 1; s < 4; s++) if (step_count[s] > 0) sizes_used++;
            if (rotation_trace.size() > 8 && sizes_used < 2) error("pseudo-random rotation used a single step size");
            if (rotation_trace.size() >= 64 && sizes_used < 3) error("pseudo-random rotation left out a step size");
            $display("     steps of 1, 2 and 3 taken %0d, %0d and %0d times",
                     step_count[1], step_count[2], step_count[3]);
        end
        $display("     rotation states of the first frames:%s", shown);
    endtask

    // Convert a list of inputs, one a frame, and check each code
    real frame_inputs [$];

    task automatic convert(input int mode);
        int count;
        bit finished;

        ROT_MODE = 2'(mode);
        results.delete();
        sampled_volts.delete();
        rotation_trace.delete();
        fixed_order_frames = 0;
        set_input(frame_inputs[0]);
        EN = 1'b1;
        count = frames_done;
        foreach (frame_inputs[i]) begin
            set_input(frame_inputs[i]);
            wait_frame(count + i, finished);
            if (!finished) break;
        end
        next_edge();
        EN = 1'b0;
        cycles(2);

        if (results.size() != frame_inputs.size())
            error($sformatf("%0d codes for %0d inputs", results.size(), frame_inputs.size()));
        foreach (results[i]) begin
            if (i >= frame_inputs.size()) break;
            if (sampled_volts[i] != frame_inputs[i])
                error($sformatf("frame %0d sampled %.6f V, expected %.6f V", i, sampled_volts[i], frame_inputs[i]));
            if (results[i] != expected_code(frame_inputs[i]))
                error($sformatf("input %.6f V gave code %0d, expected %0d",
                                frame_inputs[i], results[i], expected_code(frame_inputs[i])));
        end
        $display("     ROT_MODE %0d: %0d codes, %0d frames on the fixed order",
                 mode, results.size(), fixed_order_frames);
        check_rotation_trace(mode);
    endtask

    // Run measurement frames at one input and check each code
    // The map and the dither step are checked at every edge against the
    // reference model; a code may move by one from the dither.
    task automatic measure(input int frames, input real volts);
        int count;
        bit finished;

        results.delete();
        frame_trace.delete();
        set_input(volts);
        MEAS = 1'b1;
        EN   = 1'b1;
        count = frames_done;
        for (int i = 0; i < frames; i++) begin
            wait_frame(count + i, finished);
            if (!finished) break;
        end
        next_edge();
        EN   = 1'b0;
        MEAS = 1'b0;
        cycles(2);

        if (results.size() != frames) error($sformatf("%0d codes for %0d measurement frames", results.size(), frames));
        foreach (results[i])
            if (results[i] > expected_code(volts) + 1 || results[i] < expected_code(volts) - 1)
                error($sformatf("measurement frame %0d gave code %0d at %.6f V, expected %0d within 1",
                                i, results[i], volts, expected_code(volts)));
    endtask

    // Compare the observed frames with A, B, A, B, ... from a given count
    task automatic check_frame_trace(input int first_count);
        string shown;
        string expected;
        int    count;

        shown = "";
        foreach (frame_trace[i]) begin
            count    = (first_count + i) % MEAS_CYCLE;
            expected = $sformatf("%s%0d", (count % 2) ? "B" : "A", count / 2);
            if (frame_trace[i] != expected)
                error($sformatf("measurement frame %0d seen as %s, expected %s", i, frame_trace[i], expected));
            if (i < 2 * MEAS_CYCLE) shown = {shown, " ", frame_trace[i]};
        end
        $display("     %0d measurement frames, exchange and dither step:%s", frame_trace.size(), shown);
    endtask

    // Test orders and inputs
    logic [63:0][5:0] sorted_order;
    logic [63:0][5:0] identity_order;
    logic [63:0][5:0] built_order;
    real              known_inputs [$];
    real              every_code [$];

    task automatic make_inputs();
        int known_codes [14] = '{0, 1, 31, 170, 341, 500, 511, 512, 523, 683, 854, 992, 1022, 1023};

        for (int u = 0; u < 64; u++) begin
            sorted_order[u]   = 6'((u * 37 + 11) % 64);
            identity_order[u] = 6'(u);
        end

        known_inputs.delete();
        foreach (known_codes[k]) known_inputs.push_back(centre(known_codes[k]));
        known_inputs.push_back(-2.197);
        known_inputs.push_back(2.197);
        known_inputs.push_back(0.5 * LSB);
        known_inputs.push_back(-0.5 * LSB);

        // Visit every code in a stride order so that neighbouring frames differ
        every_code.delete();
        for (int i = 0; i < 1024; i++) every_code.push_back(centre((i * 397 + 5) % 1024));
    endtask

    // Read 'slot position' lines from the order builder
    task automatic read_order_file(input string file);
        int    handle;
        int    slot;
        int    position;
        int    count;
        string line;

        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "logic_bench: can't open the order file %s", file);
        count = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%d %d", slot, position) != 2 || slot != count || position < 0 || position > 63)
                $fatal(1, "logic_bench: unreadable line in %s: %s", file, line);
            built_order[slot] = 6'(position);
            count++;
        end
        $fclose(handle);
        if (count != 64) $fatal(1, "logic_bench: %s holds %0d slots, expected 64", file, count);
    endtask

    // Power workload for the OpenROAD activity
    // The sine is held at its value at each frame's sampling instant, so each
    // code can be checked exactly.
    task automatic power_workload(input string vcd_file, input string order_file);
        real amplitude;

        start_case("power workload");
        read_order_file(order_file);
        apply_reset();
        write_order(built_order, 64);
        cycles(SCAN_LATENCY + 1);
        if (ORD_OK !== 1) error("ORD_OK low after writing the built order");
        read_back(built_order);

        amplitude = 1.5 * 10.0 ** (-1.0 / 20.0);
        frame_inputs.delete();
        for (int i = 0; i < SINE_FRAMES; i++)
            frame_inputs.push_back(amplitude * $sin(6.283185307179586 * SINE_CYCLES * i / SINE_FRAMES + SINE_PHASE));

        $dumpfile(vcd_file);
        $dumpvars(0, model.dut);
        convert(2);
        $dumpflush;
        if (written_model !== 1) error("built order not in use");
        $display("     %0d frames of a -1 dBFS sine (%0d cycles) dumped to %s, scope logic_bench.model.dut",
                 SINE_FRAMES, SINE_CYCLES, vcd_file);
        end_case();
    endtask

    task automatic finish();
        foreach (failed_cases[i]) $display("failed case: %s", failed_cases[i]);
        $display("%0d cases passed, %0d failed", cases_passed, failed_cases.size());
        $display("failures = %0d", failed_cases.size());
        $finish(0);
    endtask

    initial begin
        logic [63:0][5:0] duplicate_order;
        string            vcd_file;
        string            order_file;

        $timeformat(-9, 1, " ns", 0);
        make_inputs();

        if ($value$plusargs("vcd=%s", vcd_file)) begin
            if (!$value$plusargs("order=%s", order_file)) $fatal(1, "logic_bench: +vcd needs +order=FILE");
            $display("logic_bench: power workload only, order from %s", order_file);
            power_workload(vcd_file, order_file);
            finish();
        end

        $display("logic_bench: SAR logic around the ideal model");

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
            if (power_up_rdata !== 6'(u))
                error($sformatf("slot %0d reads %0d after a reset without an edge", u, power_up_rdata));
        end
        if (model.dut.ctrl.lfsr !== power_up.dut.ctrl.lfsr) error("LFSR not at its seed after a reset without an edge");
        end_case();

        start_case("known answers, fixed order, ROT_MODE 0");
        frame_inputs = known_inputs;
        convert(0);
        end_case();

        start_case("every code, fixed order, ROT_MODE 0");
        frame_inputs = every_code;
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

        for (int mode = 0; mode < 4; mode++) begin
            start_case($sformatf("every code, written order, ROT_MODE %0d", mode));
            frame_inputs = every_code;
            convert(mode);
            if (written_model !== 1) error("written order not in use");
            if (fixed_order_frames != 0) error("a frame used the fixed order");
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
        if (fixed_order_frames != 3) error($sformatf("%0d of 3 frames on the fixed order", fixed_order_frames));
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
        if (fixed_order_frames != 3) error($sformatf("%0d of 3 frames on the fixed order", fixed_order_frames));
        write_entry(5, sorted_order[5]);
        cycles(SCAN_LATENCY + 1);
        if (ORD_OK !== 1) error("ORD_OK low after the repair");
        frame_inputs = '{centre(64), centre(960)};
        convert(3);
        if (written_model !== 1) error("repaired order not in use");
        end_case();

        start_case("EN falling inside a frame");
        ROT_MODE = 2'd1;
        set_input(centre(300));
        EN = 1'b1;
        cycles(9);
        EN = 1'b0;
        cycles(4);
        frame_inputs = '{centre(700), centre(20)};
        convert(1);
        end_case();

        // Stop a frame in its bit cycles, then change the input late in the
        // next tracking phase, which only a full five-cycle track carries into the code
        start_case("first frame after EN rises again tracks in full");
        begin
            realtime top_rise;
            realtime top_fall;
            int      count;
            bit      finished;

            ROT_MODE = 2'd2;
            set_input(centre(600));
            EN = 1'b1;
            cycles(9);
            EN = 1'b0;
            cycles(4);
            results.delete();
            set_input(centre(250));
            EN = 1'b1;
            count = frames_done;
            @(posedge TOP);
            top_rise = $realtime;
            cycles(TRACK_CYCLES - 2);
            set_input(centre(800));
            @(negedge TOP);
            top_fall = $realtime;
            wait_frame(count, finished);
            next_edge();
            EN = 1'b0;
            cycles(2);
            if (top_fall - top_rise != TRACK_CYCLES * 2.0 * HALF_PERIOD)
                error($sformatf("TOP high for %.1f ns, expected %.1f ns",
                                top_fall - top_rise, TRACK_CYCLES * 2.0 * HALF_PERIOD));
            if (results.size() < 1) error("no code from the first frame");
            else if (results[0] != 800) error($sformatf("first frame gave code %0d, expected 800", results[0]));
        end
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

        // Measure three slots as the host does, each moved to position 0 from
        // the fixed order with slot 62 left at position 62
        start_case("measurement frames on the host's order");
        begin
            int               host_slots [3] = '{0, 5, 63};
            int               slot;
            logic [63:0][5:0] host_order;

            ROT_MODE = 2'd2;
            foreach (host_slots[i]) begin
                slot = host_slots[i];
                host_order = identity_order;
                host_order[slot] = 6'd0;
                host_order[0] = 6'(slot);
                if (slot != 0) begin
                    write_entry(slot, 0);
                    write_entry(0, slot);
                end
                cycles(SCAN_LATENCY + 1);
                if (ORD_OK !== 1) error($sformatf("ORD_OK low after moving slot %0d to position 0", slot));
                measure(2 * MEAS_CYCLE, centre(512));
                check_frame_trace(0);
                if (ORD_OK !== 1) error("ORD_OK dropped after measurement frames");
                if (written_model !== 1) error("written order not in use");
                read_back(host_order);
                if (slot == 5) begin
                    measure(MEAS_CYCLE, centre(37));
                    measure(MEAS_CYCLE, centre(990));
                end
                if (slot != 0) begin
                    write_entry(slot, slot);
                    write_entry(0, 0);
                end
            end
        end
        end_case();

        start_case("MEAS toggled inside a frame");
        begin
            int count;
            bit finished;

            write_order(sorted_order, 64);
            cycles(SCAN_LATENCY + 1);
            ROT_MODE = 2'd1;
            results.delete();
            frame_trace.delete();
            set_input(centre(300));
            EN = 1'b1;
            count = frames_done;
            cycles(8);
            MEAS = 1'b1;
            for (int i = 0; i < 3; i++) wait_frame(count + i, finished);
            cycles(8);
            MEAS = 1'b0;
            for (int i = 3; i < 6; i++) wait_frame(count + i, finished);
            next_edge();
            EN = 1'b0;
            cycles(2);

            if (results.size() != 6) error($sformatf("%0d codes from 6 frames", results.size()));
            else begin
                foreach (results[i]) begin
                    if ((i == 0 || i >= 4) && results[i] != 300)
                        error($sformatf("conversion frame %0d gave code %0d, expected 300", i, results[i]));
                    if (i >= 1 && i <= 3 && (results[i] < 299 || results[i] > 301))
                        error($sformatf("measurement frame %0d gave code %0d, expected 300 within 1", i, results[i]));
                end
            end
            if (frame_trace.size() != 3) error($sformatf("%0d measurement frames, expected 3", frame_trace.size()));
            check_frame_trace(0);
        end
        end_case();

        start_case("EN falling inside a measurement frame");
        begin
            int count;
            bit finished;

            frame_trace.delete();
            set_input(centre(512));
            MEAS = 1'b1;
            EN = 1'b1;
            count = frames_done;
            for (int i = 0; i < 3; i++) wait_frame(count + i, finished);
            cycles(8);
            EN = 1'b0;
            cycles(4);
            check_frame_trace(0);
            if (frame_trace.size() != 4) error($sformatf("%0d measurement frames begun, expected 4", frame_trace.size()));
            measure(MEAS_CYCLE, centre(512));
            check_frame_trace(0);
        end
        end_case();

        start_case("reset inside a measurement frame");
        begin
            int count;
            bit finished;

            set_input(centre(512));
            MEAS = 1'b1;
            EN = 1'b1;
            count = frames_done;
            for (int i = 0; i < 5; i++) wait_frame(count + i, finished);
            cycles(7);
            #40;
            RST_N = 1'b0;
            EN = 1'b0;
            #1;
            reset_model();
            if (any_unknown()) error("unknown output in reset");
            if (UP_P !== 0 || UP_N !== 0 || TAP !== 16'h0100 || DTH_S !== 4'b0001 || DTH_M !== 2'b01)
                error($sformatf("switches not parked in reset (TAP %h DTH_S %b DTH_M %b)", TAP, DTH_S, DTH_M));
            cycles(2);
            RST_N = 1'b1;
            cycles(2);
            read_back(identity_order);
            measure(MEAS_CYCLE, centre(700));
            check_frame_trace(0);
        end
        end_case();

        start_case("conversion after measurement frames");
        write_order(sorted_order, 64);
        cycles(SCAN_LATENCY + 1);
        frame_inputs = known_inputs;
        convert(2);
        if (written_model !== 1) error("written order not in use");
        end_case();

        finish();
    end

endmodule
