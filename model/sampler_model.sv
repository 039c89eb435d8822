// Sampling path model

`timescale 1ns / 1ps

module sampler_model (
    input  logic TOP,
    input  real  VIN_P,
    input  real  VIN_N,
    output real  sampled_p,
    output real  sampled_n,
    output real  charge_noise_p,
    output real  charge_noise_n
);

    import model_support::*;

    localparam real BOLTZMANN = 1.380649e-23;

    string           parameter_file = "";
    int              seed = 1;
    real             temperature_k;
    real             top_capacitance_p;
    real             top_capacitance_n;
    real             error_rms;
    longint unsigned state;

    // Load the temperature, the top-plate capacitances and the sampling error
    initial begin
        void'($value$plusargs("model_params=%s", parameter_file));
        void'($value$plusargs("model_seed=%d", seed));
        temperature_k     = 273.15 + parameter_value(parameter_file, "temp_c", 0, -273.15);
        top_capacitance_p = 1e-15 * parameter_value(parameter_file, "ctop_p", 0, 1.0);
        top_capacitance_n = 1e-15 * parameter_value(parameter_file, "ctop_n", 0, 1.0);
        error_rms         = parameter_value(parameter_file, "sampling_error_lsb", 0, 0.0)
                            * 2.0 * parameter_value(parameter_file, "vref", 0, 1.5) / 1024.0;
        state             = seed_state(seed, 1);
        sampled_p         = 0.75;
        sampled_n         = 0.75;
        charge_noise_p    = 0.0;
        charge_noise_n    = 0.0;
    end

    // Draw one unit Gaussian
    function automatic real draw();
        longint unsigned first;

        state = next_state(state);
        first = state;
        state = next_state(state);
        return gaussian(first, state);
    endfunction

    // Take the input when the top plates open
    // The sampling path's error enters as a Gaussian of its measured rms, split
    // evenly between the sides, and each top plate keeps kT/C of its own.
    always @(negedge TOP) begin
        real error;

        error          = error_rms * draw();
        sampled_p      = VIN_P + 0.5 * error;
        sampled_n      = VIN_N - 0.5 * error;
        charge_noise_p = $sqrt(BOLTZMANN * temperature_k / top_capacitance_p) * draw();
        charge_noise_n = $sqrt(BOLTZMANN * temperature_k / top_capacitance_n) * draw();
    end

endmodule
