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

    localparam int SAMPLING_TERMS = 4;

    string           parameter_file = "";
    int              seed = 1;
    real             temperature_k;
    real             top_capacitance_p;
    real             top_capacitance_n;
    real             vref;
    real             error_lsb [SAMPLING_TERMS];
    real             lowest_input;
    real             highest_input;
    longint unsigned state;

    // Load the temperature, the top-plate capacitances and the sampling error
    initial begin
        void'($value$plusargs("model_params=%s", parameter_file));
        void'($value$plusargs("model_seed=%d", seed));
        temperature_k     = 273.15 + parameter_value(parameter_file, "temp_c", 0, -273.15);
        top_capacitance_p = 1e-15 * parameter_value(parameter_file, "ctop_p", 0, 1.0);
        top_capacitance_n = 1e-15 * parameter_value(parameter_file, "ctop_n", 0, 1.0);
        vref              = parameter_value(parameter_file, "vref", 0, 1.5);
        for (int i = 0; i < SAMPLING_TERMS; i++)
            error_lsb[i] = parameter_value(parameter_file, "sampling_poly_lsb", i, 0.0);
        lowest_input      = parameter_value(parameter_file, "sampling_low_v", 0, -vref);
        highest_input     = parameter_value(parameter_file, "sampling_high_v", 0, vref);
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

    // Sampling error in V at a differential input
    // The polynomial is held flat outside the inputs of the fitted frames rather than extrapolated.
    function automatic real sampling_error(input real differential);
        real scaled;
        real power;
        real error;

        scaled = differential;
        if (scaled < lowest_input) scaled = lowest_input;
        if (scaled > highest_input) scaled = highest_input;
        scaled = scaled / vref;
        power  = 1.0;
        error  = 0.0;
        for (int i = 0; i < SAMPLING_TERMS; i++) begin
            error += error_lsb[i] * power;
            power *= scaled;
        end
        return error * 2.0 * vref / 1024.0;
    endfunction

    // Take the input when the top plates open
    // The sampling path's error is a polynomial of the input fitted on the block run's frames, split
    // evenly between the sides, and each top plate keeps kT/C of its own.
    always @(negedge TOP) begin
        real error;

        error          = sampling_error(VIN_P - VIN_N);
        sampled_p      = VIN_P + 0.5 * error;
        sampled_n      = VIN_N - 0.5 * error;
        charge_noise_p = $sqrt(BOLTZMANN * temperature_k / top_capacitance_p) * draw();
        charge_noise_n = $sqrt(BOLTZMANN * temperature_k / top_capacitance_n) * draw();
    end

endmodule
