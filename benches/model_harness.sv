// Model bench harness

`timescale 1ns / 1ps

module model_harness;

    localparam real HALF_PERIOD = 156.25;
    localparam int  RESET_EDGE = 1;
    localparam int  RELEASE_EDGE = 3;
    localparam int  WRITE_EDGE = 4;
    localparam int  READ_EDGE = WRITE_EDGE + 64;
    localparam int  ENABLE_EDGE = READ_EDGE + 65;
    localparam int  SAMPLE_EDGE = ENABLE_EDGE + 6;
    localparam int  TRIAL_EDGE = SAMPLE_EDGE + 1;
    localparam int  FRAME_EDGES = 16;
    localparam int  MAX_FRAMES = 1 << 20;
    localparam int  REFERENCE_SLOT = 62;
    localparam int  ORDER_WAIT_EDGES = 80;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic [1:0]  ROT_MODE = 2'd0;
    logic        ORD_WE = 1'b0;
    logic [5:0]  ORD_ADDR = 6'd0;
    logic [5:0]  ORD_WDATA = 6'd0;
    logic        MEAS = 1'b0;
    real         VIN_P = 0.75;
    real         VIN_N = 0.75;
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

    sortdac_model converter (.*);

    string      order_file = "";
    string      inputs_file = "";
    string      codes_file = "";
    int         rot_mode = 2;
    real        vcm = 0.75;
    logic [5:0] position [64];
    bit         write_order = 1'b0;
    real        input_level [$];
    int         codes_handle;
    int         edge_count = 0;
    int         codes_written = 0;
    string      record_file = "";
    string      slots_file = "";
    int         frames_per_slot = 0;
    bit         measuring = 1'b0;
    int         measured_slot [$];

    // Read the order and the input of every frame
    task automatic read_conversion();
        int    handle;
        int    slot;
        int    value;
        real   level;
        string line;

        if (!$value$plusargs("inputs=%s", inputs_file)) $fatal(1, "harness: no +inputs file");
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "harness: no +codes file");

        if (order_file != "") begin
            handle = $fopen(order_file, "r");
            if (handle == 0) $fatal(1, "harness: can't open %s", order_file);
            while (!$feof(handle)) begin
                line = "";
                void'($fgets(line, handle));
                if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
                if ($sscanf(line, "%d %d", slot, value) != 2 || slot < 0 || slot > 63 || value < 0 || value > 63)
                    $fatal(1, "harness: unreadable order line: %s", line);
                position[slot] = 6'(value);
            end
            $fclose(handle);
            write_order = 1'b1;
        end

        handle = $fopen(inputs_file, "r");
        if (handle == 0) $fatal(1, "harness: can't open %s", inputs_file);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%f", level) != 1) $fatal(1, "harness: unreadable input line: %s", line);
            input_level.push_back(level);
        end
        $fclose(handle);
        if (input_level.size() == 0 || input_level.size() > MAX_FRAMES)
            $fatal(1, "harness: %0d inputs, expected 1 to %0d", input_level.size(), MAX_FRAMES);

        codes_handle = $fopen(codes_file, "w");
        if (codes_handle == 0) $fatal(1, "harness: can't write %s", codes_file);
        $display("harness: %0d frames, ROT_MODE %0d, %s order", input_level.size(), rot_mode,
                 write_order ? "written" : "fixed");
    endtask

    // Choose between a conversion run and a measurement
    initial begin
        for (int u = 0; u < 64; u++) position[u] = 6'(u);
        void'($value$plusargs("order=%s", order_file));
        void'($value$plusargs("rot_mode=%d", rot_mode));
        measuring = $value$plusargs("measure=%s", record_file);
        if (measuring) measure();
        else read_conversion();
    end

    always #(HALF_PERIOD) CLK = ~CLK;

    // Drive the host side on rising edges, as the transistor bench's host does
    task automatic convert(input int now);
        int frame;

        // Write the order and read it back
        if (write_order && now >= WRITE_EDGE && now < READ_EDGE) begin
            ORD_WE    <= 1'b1;
            ORD_ADDR  <= 6'(now - WRITE_EDGE);
            ORD_WDATA <= position[now - WRITE_EDGE];
        end
        if (now >= READ_EDGE && now < READ_EDGE + 64) begin
            ORD_WE   <= 1'b0;
            ORD_ADDR <= 6'(now - READ_EDGE);
        end
        if (write_order && now > READ_EDGE && now <= READ_EDGE + 64 && ORD_RDATA != position[now - READ_EDGE - 1])
            $fatal(1, "harness: slot %0d reads back %0d, written %0d", now - READ_EDGE - 1, ORD_RDATA,
                   position[now - READ_EDGE - 1]);

        // Convert with the groups held for the first frame, as the host does
        if (now == ENABLE_EDGE) begin
            if (!ORD_OK) $fatal(1, "harness: ORD_OK low before the first frame");
            EN       <= 1'b1;
            ROT_MODE <= 2'd0;
        end
        if (now == TRIAL_EDGE) ROT_MODE <= 2'(rot_mode);

        // Hold each frame's input from mid-way through the previous frame
        if (now >= SAMPLE_EDGE - FRAME_EDGES / 2 && (now - SAMPLE_EDGE + FRAME_EDGES / 2) % FRAME_EDGES == 0) begin
            frame = (now - SAMPLE_EDGE + FRAME_EDGES / 2) / FRAME_EDGES;
            if (frame < input_level.size()) begin
                VIN_P = vcm + 0.5 * input_level[frame];
                VIN_N = vcm - 0.5 * input_level[frame];
            end
        end

        // Take every code, DVALID still showing the last cycle
        if (DVALID) begin
            $fdisplay(codes_handle, "%0d", DOUT);
            codes_written++;
            if (codes_written == input_level.size()) begin
                $fclose(codes_handle);
                $display("harness: wrote %0d codes", codes_written);
                $finish;
            end
        end
        if (now > SAMPLE_EDGE + FRAME_EDGES * (input_level.size() + 2))
            $fatal(1, "harness: only %0d of %0d codes after %0d edges", codes_written, input_level.size(), now);
    endtask

    // Reset the logic, then run the host
    always @(posedge CLK) begin
        edge_count++;
        if (edge_count == RESET_EDGE) RST_N <= 1'b0;
        if (edge_count == RELEASE_EDGE) RST_N <= 1'b1;
        if (!measuring) convert(edge_count);
    end

    // Measure the slots as the host does
    // Each slot is written at position 0 against the reference slot at 62, from the fixed order.
    // The host drives and reads on falling edges, so the logic takes every change at the next rising edge.
    task automatic measure();
        int    handle;
        int    slot;
        int    code_count;
        int    waited;
        int    target;
        string line;

        if (!$value$plusargs("slots=%s", slots_file)) $fatal(1, "harness: no +slots file");
        if (!$value$plusargs("frames_per_slot=%d", frames_per_slot)) $fatal(1, "harness: no +frames_per_slot");
        if (frames_per_slot < 16 || frames_per_slot % 16 != 0 || frames_per_slot > MAX_FRAMES)
            $fatal(1, "harness: %0d frames a slot, expected a multiple of 16 up to %0d", frames_per_slot, MAX_FRAMES);

        // Read the slots to measure
        handle = $fopen(slots_file, "r");
        if (handle == 0) $fatal(1, "harness: can't open %s", slots_file);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%d", slot) != 1 || slot < 0 || slot > 63 || slot == REFERENCE_SLOT)
                $fatal(1, "harness: unreadable slot line: %s", line);
            measured_slot.push_back(slot);
        end
        $fclose(handle);
        if (measured_slot.size() == 0) $fatal(1, "harness: no slot to measure in %s", slots_file);

        codes_handle = $fopen(record_file, "w");
        if (codes_handle == 0) $fatal(1, "harness: can't write %s", record_file);
        $fdisplay(codes_handle, "# slot code, model measurement, %0d frames a slot", frames_per_slot);
        $display("harness: measuring %0d slots, %0d frames a slot", measured_slot.size(), frames_per_slot);

        // Let the reset pass with EN low
        repeat (RELEASE_EDGE + 2) @(negedge CLK);

        foreach (measured_slot[i]) begin
            slot = measured_slot[i];

            // Write the entries that differ from the wanted order
            waited = 0;
            for (int u = 0; u < 64; u++) begin
                target = (u == slot) ? 0 : (u == 0) ? slot : u;
                if (position[u] == 6'(target)) continue;
                @(negedge CLK);
                ORD_WE    = 1'b1;
                ORD_ADDR  = 6'(u);
                ORD_WDATA = 6'(target);
                position[u] = 6'(target);
                waited++;
            end
            if (waited > 0) begin
                @(negedge CLK);
                ORD_WE = 1'b0;
            end

            // Wait for the permutation check
            waited = 0;
            do begin
                @(negedge CLK);
                waited++;
                if (waited > ORDER_WAIT_EDGES) $fatal(1, "harness: ORD_OK still low for slot %0d", slot);
            end while (!ORD_OK);

            // Take the codes with both inputs at the common mode
            VIN_P = vcm;
            VIN_N = vcm;
            EN   = 1'b1;
            MEAS = 1'b1;
            code_count = 0;
            waited = 0;
            while (code_count < frames_per_slot) begin
                @(negedge CLK);
                waited++;
                if (waited > FRAME_EDGES * (frames_per_slot + 2))
                    $fatal(1, "harness: slot %0d gave %0d of %0d codes", slot, code_count, frames_per_slot);
                if (DVALID) begin
                    $fdisplay(codes_handle, "%0d %0d", slot, DOUT);
                    code_count++;
                end
            end
            EN   = 1'b0;
            MEAS = 1'b0;
            @(negedge CLK);
        end

        $fclose(codes_handle);
        $display("harness: wrote %0d frames", measured_slot.size() * frames_per_slot);
        $finish;
    endtask

endmodule
