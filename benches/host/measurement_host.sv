// Measurement bench host

// Ports are 17 to 32 bits wide, so that the ngspice Verilator shim can carry
// them.
module measurement_host (
    input  logic [18:0] observed,
    output logic [18:0] drive
);

    // Slots measured against the reference slot 62, in this order
    localparam int SLOT_COUNT = 1;
    localparam logic [5:0] SLOTS [SLOT_COUNT] = '{6'd1};
    localparam int FRAMES = 16;
    localparam int OK_TIMEOUT = 80;

    typedef enum logic [2:0] {RESET, WRITE, READ, WAIT_OK, MEASURE, DONE} step_t;

    logic        clk;
    logic        dvalid;
    logic        ord_ok;
    logic [5:0]  ord_rdata;
    logic [9:0]  dout;

    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        meas = 1'b0;
    logic        ord_we = 1'b0;
    logic [5:0]  ord_addr = 6'd0;
    logic [5:0]  ord_wdata = 6'd0;
    logic        err = 1'b0;

    step_t       step = RESET;
    int          edge_count = 0;
    int          slot_index = 0;
    int          write_index = 0;
    int          wait_edges = 0;
    int          frame = 0;
    int          total_frames = 0;
    logic        closed = 1'b0;
    logic [5:0]  previous = 6'd0;

    assign {clk, dvalid, ord_ok, ord_rdata, dout} = observed;
    assign drive = {rst_n, en, meas, 2'b00, ord_we, ord_addr, ord_wdata, err};

    // Order writes for slot s after slot p: put p back, then s at 0 and 0 at s
    function automatic int write_count(logic [5:0] slot, logic [5:0] last);
        return (last != 6'd0 ? 1 : 0) + (slot != 6'd0 ? 2 : 0);
    endfunction

    function automatic logic [11:0] write_entry(logic [5:0] slot, logic [5:0] last, int index);
        int restore;

        restore = last != 6'd0 ? 1 : 0;
        if (index < restore) return {last, last};
        if (index == restore) return {slot, 6'd0};
        return {6'd0, slot};
    endfunction

    // Every error line starts on a new line, because ngspice writes its
    // progress to the same stream without a line end.
    always_ff @(posedge clk) begin
        logic [5:0]  slot;
        logic [11:0] entry;

        edge_count <= edge_count + 1;
        slot = SLOTS[slot_index];

        case (step)
            // Reset the logic, which restores the fixed order
            RESET: begin
                if (edge_count == 0) rst_n <= 1'b0;
                if (edge_count == 2) begin
                    rst_n <= 1'b1;
                    $display("host: reset released at rising edge %0d", edge_count + 1);
                    write_index <= 0;
                    step <= WRITE;
                end
            end

            // Write the slot under test to position 0 and slot 0 to its place
            WRITE: begin
                if (write_index < write_count(slot, previous)) begin
                    entry = write_entry(slot, previous, write_index);
                    ord_we    <= 1'b1;
                    ord_addr  <= entry[11:6];
                    ord_wdata <= entry[5:0];
                    write_index <= write_index + 1;
                end else begin
                    ord_we <= 1'b0;
                    ord_addr <= slot;
                    write_index <= 0;
                    step <= READ;
                end
            end

            // Read both entries back
            READ: begin
                if (write_index == 0) begin
                    if (ord_rdata != 6'd0) begin
                        err <= 1'b1;
                        $display("\nERROR host: slot %0d reads back position %0d, written 0", slot, ord_rdata);
                    end
                    ord_addr <= 6'd0;
                    write_index <= 1;
                end else begin
                    if (ord_rdata != slot) begin
                        err <= 1'b1;
                        $display("\nERROR host: slot 0 reads back position %0d, written %0d", ord_rdata, slot);
                    end
                    wait_edges <= 0;
                    step <= WAIT_OK;
                end
            end

            // Wait for the order check to pass
            WAIT_OK: begin
                wait_edges <= wait_edges + 1;
                if (ord_ok && wait_edges > 1) begin
                    en    <= 1'b1;
                    meas  <= 1'b1;
                    frame <= 0;
                    step  <= MEASURE;
                    $display("host: slot %0d at position 0, EN and MEAS raised after rising edge %0d", slot, edge_count + 1);
                end else if (wait_edges > OK_TIMEOUT) begin
                    err <= 1'b1;
                    $display("\nERROR host: ORD_OK still low %0d edges after the writes for slot %0d", wait_edges, slot);
                    step <= DONE;
                end
            end

            // Record one code a frame, then stop the run of frames
            // DVALID rises just after its edge, so it is seen high at the next one.
            MEASURE: begin
                if (dvalid) begin
                    $display("\nrecord: %0d %0d", slot, dout);
                    $display("host: slot %0d frame %0d (%s) DOUT %0d", slot, frame, frame % 2 == 0 ? "A" : "B", dout);
                    frame <= frame + 1;
                    total_frames <= total_frames + 1;
                    if (frame + 1 == FRAMES) begin
                        en   <= 1'b0;
                        meas <= 1'b0;
                        previous <= slot;
                        write_index <= 0;
                        if (slot_index + 1 == SLOT_COUNT) begin
                            step <= DONE;
                        end else begin
                            slot_index <= slot_index + 1;
                            step <= WRITE;
                        end
                    end
                end
            end

            DONE: begin
                if (!closed) begin
                    closed <= 1'b1;
                    $display("\nhost: record complete, %0d frames", total_frames);
                end
            end

            default: step <= DONE;
        endcase
    end

endmodule
