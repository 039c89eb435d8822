// Trial code to unit switches

module unit_map (
    input  logic [63:0][5:0] position,
    input  logic             use_written_order,
    input  logic [1:0]       rotation,
    input  logic             hold,
    input  logic [9:0]       trial_code,
    output logic [63:0]      UP_P,
    output logic [63:0]      UP_N,
    output logic [15:0]      TAP
);

    // Return {spare, weight bit} for one slot
    function automatic logic [1:0] slot_weight(
        input logic [5:0] slot_position,
        input logic [1:0] rotation_state,
        input logic [5:0] msb_code
    );
        logic [1:0] role;
        logic [3:0] offset;

        role   = slot_position[5:4] + rotation_state;
        offset = slot_position[3:0];
        case (role)
            2'd0, 2'd1: return {1'b0, msb_code[5]};
            2'd2:       return {1'b0, msb_code[4]};
            default: begin
                if (offset < 4'd8)        return {1'b0, msb_code[3]};
                else if (offset < 4'd12)  return {1'b0, msb_code[2]};
                else if (offset < 4'd14)  return {1'b0, msb_code[1]};
                else if (offset == 4'd14) return {1'b0, msb_code[0]};
                else                      return 2'b10;
            end
        endcase
    endfunction

    // Drive every slot from the bit of its group role
    for (genvar u = 0; u < 64; u++) begin : slot
        logic [5:0] slot_position;
        logic [1:0] weight;

        assign slot_position = use_written_order ? position[u] : 6'(u);
        assign weight        = slot_weight(slot_position, rotation, trial_code[9:4]);
        assign UP_P[u]       = hold && !weight[1] && weight[0];
        assign UP_N[u]       = hold && !weight[1] && !weight[0];
    end

    // Select the LSB tap, mid-scale outside a conversion
    assign TAP = hold ? 16'd1 << trial_code[3:0] : 16'h0100;

endmodule
