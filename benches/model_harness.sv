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

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic [1:0]  ROT_MODE = 2'd0;
    logic        ORD_WE = 1'b0;
    logic [5:0]  ORD_ADDR = 6'd0;
    logic [5:0]  ORD_WDATA = 6'd0;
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

    // Read the order and the input of every frame
    initial begin
        int    handle;
        int    slot;
        int    value;
        real   level;
        string line;

        for (int u = 0; u < 64; u++) position[u] = 6'(u);
        void'($value$plusargs("order=%s", order_file));
        void'($value$plusargs("rot_mode=%d", rot_mode));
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
    end

    always #(HALF_PERIOD) CLK = ~CLK;

    // Drive the host side on rising edges, as the transistor bench's host does
    always @(posedge CLK) begin
        int now;
        int frame;

        edge_count++;
        now = edge_count;

        // Reset the logic
        if (now == RESET_EDGE) RST_N <= 1'b0;
        if (now == RELEASE_EDGE) RST_N <= 1'b1;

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
    end

endmodule
