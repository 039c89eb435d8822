// Comparator model

`timescale 1ns / 1ps

module comparator_model (
    input  logic CMPCLK,
    input  real  top_target_p,
    input  real  fast_residual_p,
    input  real  slow_residual_p,
    input  real  changed_p_ns,
    input  real  top_target_n,
    input  real  fast_residual_n,
    input  real  slow_residual_n,
    input  real  changed_n_ns,
    output logic CMP
);

    import model_support::*;

    string           parameter_file = "";
    int              seed = 1;
    real             offset;
    real             noise_rms;
    real             tau_ns;
    real             slow_tau_ns;
    longint unsigned state;

    // Load the offset, the input noise and the settling time constants
    // CMP stays unknown until the first decision, as the SR latch has no reset.
    initial begin
        void'($value$plusargs("model_params=%s", parameter_file));
        void'($value$plusargs("model_seed=%d", seed));
        offset      = 1e-3 * parameter_value(parameter_file, "comparator_offset_mv", 0, 0.0);
        noise_rms   = 1e-6 * parameter_value(parameter_file, "comparator_noise_uv", 0, 0.0);
        tau_ns      = parameter_value(parameter_file, "settling_tau_ns", 0, 0.0);
        slow_tau_ns = parameter_value(parameter_file, "settling_slow_tau_ns", 0, 0.0);
        state       = seed_state(seed, 2);
        CMP         = 1'bx;
    end

    // Top plate at this instant, from its last step
    function automatic real settled(input real target, input real fast, input real slow, input real changed_ns);
        real elapsed;

        elapsed = $realtime - changed_ns;
        return target + decayed(fast, elapsed, tau_ns) + decayed(slow, elapsed, slow_tau_ns);
    endfunction

    // Decide on the rising clock, INP on TOPN and INN on TOPP
    // The SR latch holds the decision until the next evaluation.
    always @(posedge CMPCLK) begin
        longint unsigned first;
        real             difference;

        state = next_state(state);
        first = state;
        state = next_state(state);
        difference = settled(top_target_n, fast_residual_n, slow_residual_n, changed_n_ns)
                     - settled(top_target_p, fast_residual_p, slow_residual_p, changed_p_ns);
        CMP <= difference - offset + noise_rms * gaussian(first, state) > 0.0;
    end

endmodule
