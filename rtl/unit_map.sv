// Trial code to unit switches

module unit_map (
    input  logic [63:0][5:0] position,
    input  logic             use_written_order,
    input  logic [1:0]       rotation,
    input  logic             hold,
    input  logic [9:0]       trial_code,
    input  logic             meas_frame,
    input  logic             exchange,
    input  logic [2:0]       dither_step,
    output logic [63:0]      UP_P,
    output logic [63:0]      UP_N,
    output logic [15:0]      TAP,
    output logic [3:0]       DTH_S,
    output logic [1:0]       DTH_M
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

    // Return {spare, raised} for one slot of a measurement frame: a
    // thermometer map, positions 0 to k - 1 raised for the trial's MSB code k,
    // position 63 the spare, with positions 0 and 62 exchanged in B frames
    function automatic logic [1:0] slot_thermometer(
        input logic [5:0] slot_position,
        input logic       exchange_state,
        input logic [5:0] msb_code
    );
        logic [5:0] mapped;

        mapped = slot_position;
        if (exchange_state && slot_position == 6'd0) mapped = 6'd62;
        if (exchange_state && slot_position == 6'd62) mapped = 6'd0;
        if (mapped == 6'd63) return 2'b10;
        return {1'b0, mapped < msb_code};
    endfunction

    // Hold the thermometer's code at zero in conversion frames. Its 64
    // comparators would otherwise toggle at every trial and add to the
    // conversion power although the map never selects them.
    logic [5:0] thermometer_code;

    assign thermometer_code = meas_frame ? trial_code[9:4] : 6'd0;

    // Drive every slot from the bit of its group role, or from the
    // thermometer map in a measurement frame
    for (genvar u = 0; u < 64; u++) begin : slot
        logic [5:0] slot_position;
        logic [1:0] weight;

        assign slot_position = use_written_order ? position[u] : 6'(u);
        assign weight        = meas_frame ? slot_thermometer(slot_position, exchange, thermometer_code)
                                          : slot_weight(slot_position, rotation, trial_code[9:4]);
        assign UP_P[u]       = hold && !weight[1] && weight[0];
        assign UP_N[u]       = hold && !weight[1] && !weight[0];
    end

    // Select the LSB tap, mid-scale outside a conversion
    assign TAP = hold ? 16'd1 << trial_code[3:0] : 16'h0100;

    // Step the P plate's dither capacitors at the hold edge of a measurement
    // frame: the small one over taps 8 to 11, the MIM unit over taps 8 and 9.
    // Both park on tap 8 outside the hold and in every conversion frame.
    assign DTH_S = (hold && meas_frame) ? 4'd1 << dither_step[1:0] : 4'b0001;
    assign DTH_M = (hold && meas_frame && dither_step[2]) ? 2'b10 : 2'b01;

endmodule
