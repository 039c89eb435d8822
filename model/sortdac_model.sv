// sortdac real-number model

`timescale 1ns / 1ps

module sortdac_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [1:0]  ROT_MODE,
    input  logic        ORD_WE,
    input  logic [5:0]  ORD_ADDR,
    input  logic [5:0]  ORD_WDATA,
    input  logic        MEAS,
    input  real         VIN_P,
    input  real         VIN_N,
    output logic        SAMPLE,
    output logic        TOP,
    output logic        CMPCLK,
    output logic        CMP,
    output logic [63:0] UP_P,
    output logic [63:0] UP_N,
    output logic [15:0] TAP,
    output logic [9:0]  DOUT,
    output logic        DVALID,
    output logic [5:0]  ORD_RDATA,
    output logic        ORD_OK
);

    logic [3:0] DTH_S;
    logic [1:0] DTH_M;
    real        sampled_p;
    real        sampled_n;
    real        charge_noise_p;
    real        charge_noise_n;
    real        top_target_p;
    real        fast_residual_p;
    real        slow_residual_p;
    real        changed_p_ns;
    real        top_target_n;
    real        fast_residual_n;
    real        slow_residual_n;
    real        changed_n_ns;

    sar_logic dut (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .EN        (EN),
        .ROT_MODE  (ROT_MODE),
        .ORD_WE    (ORD_WE),
        .ORD_ADDR  (ORD_ADDR),
        .ORD_WDATA (ORD_WDATA),
        .CMP       (CMP),
        .MEAS      (MEAS),
        .SAMPLE    (SAMPLE),
        .TOP       (TOP),
        .CMPCLK    (CMPCLK),
        .UP_P      (UP_P),
        .UP_N      (UP_N),
        .TAP       (TAP),
        .DTH_S     (DTH_S),
        .DTH_M     (DTH_M),
        .DOUT      (DOUT),
        .DVALID    (DVALID),
        .ORD_RDATA (ORD_RDATA),
        .ORD_OK    (ORD_OK)
    );

    sampler_model sampler (
        .TOP            (TOP),
        .VIN_P          (VIN_P),
        .VIN_N          (VIN_N),
        .sampled_p      (sampled_p),
        .sampled_n      (sampled_n),
        .charge_noise_p (charge_noise_p),
        .charge_noise_n (charge_noise_n)
    );

    cdac_model #(.N_SIDE(1'b0)) cdac_p (
        .SAMPLE        (SAMPLE),
        .TOP           (TOP),
        .UP            (UP_P),
        .TAP           (TAP),
        .DTH_S         (DTH_S),
        .DTH_M         (DTH_M),
        .sampled       (sampled_p),
        .charge_noise  (charge_noise_p),
        .top_target    (top_target_p),
        .fast_residual (fast_residual_p),
        .slow_residual (slow_residual_p),
        .changed_ns    (changed_p_ns)
    );

    cdac_model #(.N_SIDE(1'b1)) cdac_n (
        .SAMPLE        (SAMPLE),
        .TOP           (TOP),
        .UP            (UP_N),
        .TAP           (TAP),
        .DTH_S         (4'b0001),
        .DTH_M         (2'b01),
        .sampled       (sampled_n),
        .charge_noise  (charge_noise_n),
        .top_target    (top_target_n),
        .fast_residual (fast_residual_n),
        .slow_residual (slow_residual_n),
        .changed_ns    (changed_n_ns)
    );

    comparator_model comparator (
        .CMPCLK          (CMPCLK),
        .top_target_p    (top_target_p),
        .fast_residual_p (fast_residual_p),
        .slow_residual_p (slow_residual_p),
        .changed_p_ns    (changed_p_ns),
        .top_target_n    (top_target_n),
        .fast_residual_n (fast_residual_n),
        .slow_residual_n (slow_residual_n),
        .changed_n_ns    (changed_n_ns),
        .CMP             (CMP)
    );

endmodule
