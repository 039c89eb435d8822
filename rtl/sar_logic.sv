// SAR logic top

module sar_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [1:0]  ROT_MODE,
    input  logic        ORD_WE,
    input  logic [5:0]  ORD_ADDR,
    input  logic [5:0]  ORD_WDATA,
    input  logic        CMP,
    input  logic        MEAS,
    output logic        SAMPLE,
    output logic        TOP,
    output logic        CMPCLK,
    output logic [63:0] UP_P,
    output logic [63:0] UP_N,
    output logic [15:0] TAP,
    output logic [3:0]  DTH_S,
    output logic [1:0]  DTH_M,
    output logic [9:0]  DOUT,
    output logic        DVALID,
    output logic [5:0]  ORD_RDATA,
    output logic        ORD_OK
);

    logic [63:0][5:0] position;
    logic             hold;
    logic [9:0]       trial_code;
    logic [1:0]       rotation;
    logic             use_written_order;
    logic             meas_frame;
    logic             exchange;
    logic [2:0]       dither_step;

    sar_ctrl ctrl (
        .CLK               (CLK),
        .RST_N             (RST_N),
        .EN                (EN),
        .ROT_MODE          (ROT_MODE),
        .CMP               (CMP),
        .MEAS              (MEAS),
        .order_ok          (ORD_OK),
        .SAMPLE            (SAMPLE),
        .TOP               (TOP),
        .CMPCLK            (CMPCLK),
        .DOUT              (DOUT),
        .DVALID            (DVALID),
        .hold              (hold),
        .trial_code        (trial_code),
        .rotation          (rotation),
        .use_written_order (use_written_order),
        .meas_frame        (meas_frame),
        .exchange          (exchange),
        .dither_step       (dither_step)
    );

    order_reg order (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .EN        (EN),
        .ORD_WE    (ORD_WE),
        .ORD_ADDR  (ORD_ADDR),
        .ORD_WDATA (ORD_WDATA),
        .ORD_RDATA (ORD_RDATA),
        .ORD_OK    (ORD_OK),
        .position  (position)
    );

    unit_map map (
        .position          (position),
        .use_written_order (use_written_order),
        .rotation          (rotation),
        .hold              (hold),
        .trial_code        (trial_code),
        .meas_frame        (meas_frame),
        .exchange          (exchange),
        .dither_step       (dither_step),
        .UP_P              (UP_P),
        .UP_N              (UP_N),
        .TAP               (TAP),
        .DTH_S             (DTH_S),
        .DTH_M             (DTH_M)
    );

endmodule
