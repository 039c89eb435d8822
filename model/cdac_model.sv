// Capacitor DAC side model

`timescale 1ns / 1ps

module cdac_model #(
    parameter bit N_SIDE = 1'b0
) (
    input  logic        SAMPLE,
    input  logic        TOP,
    input  logic [63:0] UP,
    input  logic [15:0] TAP,
    input  real         sampled,
    input  real         charge_noise,
    output real         top_start,
    output real         top_target,
    output real         changed_ns
);

    import model_support::*;

    string parameter_file = "";
    real   vref;
    real   vcm;
    real   unit_ratio [64];
    real   lsb_ratio;
    real   tap_voltage [17];
    real   tau_ns;

    // Load the unit ratios, the taps and the settling time constant
    initial begin
        void'($value$plusargs("model_params=%s", parameter_file));
        vref      = parameter_value(parameter_file, "vref", 0, 1.5);
        vcm       = parameter_value(parameter_file, "vcm", 0, 0.75);
        for (int u = 0; u < 64; u++)
            unit_ratio[u] = parameter_value(parameter_file, N_SIDE ? "unit_n" : "unit_p", u, 1.0 / 65.0);
        lsb_ratio = parameter_value(parameter_file, N_SIDE ? "lsb_n" : "lsb_p", 0, 1.0 / 65.0);
        for (int t = 0; t <= 16; t++)
            tap_voltage[t] = parameter_value(parameter_file, "tap", t, vref * t / 16.0);
        tau_ns     = parameter_value(parameter_file, "settling_tau_ns", 0, 0.0);
        top_start  = vcm;
        top_target = vcm;
        changed_ns = 0.0;
    end

    // Return the LSB unit's tap, mirrored on the N side
    function automatic real lsb_level();
        for (int t = 0; t < 16; t++)
            if (TAP[t]) return tap_voltage[N_SIDE ? 16 - t : t];
        return tap_voltage[8];
    endfunction

    // Top plate after settling, from the sampled charge and the switch states
    function automatic real settled_top();
        real level;

        if (TOP) return vcm;
        if (SAMPLE) return vcm + charge_noise;
        level = vcm + charge_noise + lsb_ratio * (lsb_level() - tap_voltage[8]);
        for (int u = 0; u < 64; u++)
            level += unit_ratio[u] * ((UP[u] ? vref : 0.0) - sampled);
        return level;
    endfunction

    // Top plate now, still settling towards the last target
    function automatic real present_top();
        real elapsed;

        elapsed = $realtime - changed_ns;
        if (tau_ns <= 0.0) return top_target;
        return top_target + (top_start - top_target) * $exp(-elapsed / tau_ns);
    endfunction

    // Start a new settling on every switch change
    always @(SAMPLE or TOP or UP or TAP or sampled or charge_noise) begin
        top_start  = present_top();
        top_target = settled_top();
        changed_ns = $realtime;
    end

endmodule
