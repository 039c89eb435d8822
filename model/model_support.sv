// Model parameters and random draws

`timescale 1ns / 1ps

package model_support;

    // Read one parameter, or the default when no file is given
    // A file that is given must hold the parameter, so a slip in its writer stops the run.
    function automatic real parameter_value(input string file, input string name, input int index, input real default_value);
        int    handle;
        int    fields;
        int    line_index;
        real   line_value;
        string line;
        string line_name;

        if (file == "") return default_value;
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "model: can't open parameter file %s", file);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %d %f", line_name, line_index, line_value);
            if (fields != 3) $fatal(1, "model: unreadable line in %s: %s", file, line);
            if (line_name == name && line_index == index) begin
                $fclose(handle);
                return line_value;
            end
        end
        $fclose(handle);
        $fatal(1, "model: %s holds no %s %0d", file, name, index);
        return 0.0;
    endfunction

    // Step a xorshift64 generator
    function automatic longint unsigned next_state(input longint unsigned state);
        longint unsigned value;

        value = state;
        value = value ^ (value << 13);
        value = value ^ (value >> 7);
        value = value ^ (value << 17);
        return value;
    endfunction

    // Map a state onto (0, 1)
    function automatic real uniform(input longint unsigned state);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Spread a seed and a stream number into a nonzero state
    function automatic longint unsigned seed_state(input int seed, input int stream);
        longint unsigned value;

        value = 64'h9E3779B97F4A7C15 * (longint'(seed) + 1) + 64'hD1B54A32D192ED03 * (longint'(stream) + 1);
        for (int i = 0; i < 8; i++) value = next_state(value | 64'd1);
        return value;
    endfunction

    // Draw a unit Gaussian from two uniforms (Box-Muller)
    function automatic real gaussian(input longint unsigned first, input longint unsigned second);
        return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
    endfunction

    // Part of a settling step still left after some time
    function automatic real decayed(input real residual, input real elapsed_ns, input real tau_ns);
        if (tau_ns <= 0.0) return 0.0;
        return residual * $exp(-elapsed_ns / tau_ns);
    endfunction

endpackage
