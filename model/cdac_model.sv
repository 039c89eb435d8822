// Capacitor DAC side model

`timescale 1ns / 1ps

module cdac_model #(
    parameter bit N_SIDE = 1'b0
) (
    input  logic        SAMPLE,
    input  logic        TOP,
    input  logic [63:0] UP,
    input  logic [15:0] TAP,
    input  logic [3:0]  DTH_S,
    input  logic [1:0]  DTH_M,
    input  real         sampled,
    input  real         charge_noise,
    output real         top_target,
    output real         fast_residual,
    output real         slow_residual,
    output real         changed_ns
);

    import model_support::*;

    string parameter_file = "";
    real   vref;
    real   vcm;
    real   unit_ratio [64];
    real   lsb_ratio;
    real   dither_small_ratio;
    real   dither_mim_ratio;
    real   tap_voltage [17];
    real   tau_ns;
    real   slow_tau_ns;
    real   slow_fraction;

    // Load the unit ratios, the dither, the taps and the settling
    initial begin
        void'($value$plusargs("model_params=%s", parameter_file));
        vref      = parameter_value(parameter_file, "vref", 0, 1.5);
        vcm       = parameter_value(parameter_file, "vcm", 0, 0.75);
        for (int u = 0; u < 64; u++)
            unit_ratio[u] = parameter_value(parameter_file, N_SIDE ? "unit_n" : "unit_p", u, 1.0 / 65.0);
        lsb_ratio          = parameter_value(parameter_file, N_SIDE ? "lsb_n" : "lsb_p", 0, 1.0 / 65.0);
        dither_small_ratio = parameter_value(parameter_file, N_SIDE ? "dither_small_n" : "dither_small_p", 0, 0.0);
        dither_mim_ratio   = parameter_value(parameter_file, N_SIDE ? "dither_mim_n" : "dither_mim_p", 0, 0.0);
        for (int t = 0; t <= 16; t++)
            tap_voltage[t] = parameter_value(parameter_file, "tap", t, vref * t / 16.0);
        tau_ns        = parameter_value(parameter_file, "settling_tau_ns", 0, 0.0);
        slow_tau_ns   = parameter_value(parameter_file, "settling_slow_tau_ns", 0, 0.0);
        slow_fraction = parameter_value(parameter_file, "settling_slow_fraction", 0, 0.0);
        top_target    = vcm;
        fast_residual = 0.0;
        slow_residual = 0.0;
        changed_ns    = 0.0;
    end

    // Return the LSB unit's tap, mirrored on the N side
    function automatic real lsb_level();
        for (int t = 0; t < 16; t++)
            if (TAP[t]) return tap_voltage[N_SIDE ? 16 - t : t];
        return tap_voltage[8];
    endfunction

    // Return the tap under a one-hot dither select, from tap 8 up
    function automatic real dither_level(input logic [3:0] select);
        for (int k = 0; k < 4; k++)
            if (select[k]) return tap_voltage[8 + k];
        return tap_voltage[8];
    endfunction

    // Top plate after settling, from the sampled charge and the switch states
    // The dither capacitors hold their charge on tap 8, so only their step away from it counts.
    function automatic real settled_top();
        real level;

        if (TOP) return vcm;
        if (SAMPLE) return vcm + charge_noise;
        level = vcm + charge_noise + lsb_ratio * (lsb_level() - tap_voltage[8]);
        level += dither_small_ratio * (dither_level(DTH_S) - tap_voltage[8]);
        level += dither_mim_ratio * (dither_level({2'b00, DTH_M}) - tap_voltage[8]);
        for (int u = 0; u < 64; u++)
            level += unit_ratio[u] * ((UP[u] ? vref : 0.0) - sampled);
        return level;
    endfunction

    // Start a new settling on every switch change
    // The fast and slow parts of what is still left settle on, and the new step splits between them.
    always @(SAMPLE or TOP or UP or TAP or DTH_S or DTH_M or sampled or charge_noise) begin
        real elapsed;
        real target;

        elapsed = $realtime - changed_ns;
        target  = settled_top();
        fast_residual = decayed(fast_residual, elapsed, tau_ns)
                        + (1.0 - slow_fraction) * (top_target - target);
        slow_residual = decayed(slow_residual, elapsed, slow_tau_ns) + slow_fraction * (top_target - target);
        top_target    = target;
        changed_ns    = $realtime;
    end

endmodule
