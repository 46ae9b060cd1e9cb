// Krevo bias macro, real-number model

`timescale 1ns / 1ps

module krevo_bias #(
    parameter string PARAM_FILE = ""
) (
    input  real        vdd,
    input  real        temp,
    input  logic       pd_n,
    input  logic [4:0] trim,
    input  logic       test_en,
    output real        isink0,
    output real        isink1,
    output real        isink2,
    output real        isink3,
    output real        isource0,
    output real        isource1,
    output real        itest
);

    localparam real VDD_REF  = 1.2;
    localparam real TEMP_REF = 27.0;
    localparam int  OUTPUTS  = 7;
    localparam int  BITS     = 5;

    // Parameters from the fit, read once at time 0
    localparam int PARAMETERS = 2 + BITS + 5 * OUTPUTS;
    real  value [0:PARAMETERS-1];
    logic loaded = 1'b0;

    int wake_generation = 0;
    int wake_token = -1;
    logic settled;

    // Output order of every per-output table
    function automatic string output_name(input int k);
        case (k)
            0: return "isink0";
            1: return "isink1";
            2: return "isink2";
            3: return "isink3";
            4: return "isource0";
            5: return "isource1";
            default: return "itest";
        endcase
    endfunction

    // Name of each parameter, in the order of the value table
    function automatic string parameter_name(input int index);
        if (index == 0) return "core_ua";
        if (index == 1) return "wake_ns";
        if (index < 2 + BITS) return $sformatf("trim_g%0d", index - 2);
        case ((index - 2 - BITS) / OUTPUTS)
            0: return {"ratio_", output_name((index - 2 - BITS) % OUTPUTS)};
            1: return {"supply1_", output_name((index - 2 - BITS) % OUTPUTS)};
            2: return {"supply2_", output_name((index - 2 - BITS) % OUTPUTS)};
            3: return {"temp1_", output_name((index - 2 - BITS) % OUTPUTS)};
            default: return {"temp2_", output_name((index - 2 - BITS) % OUTPUTS)};
        endcase
    endfunction

    function automatic real per_output(input int table_index, input int k);
        return value[2 + BITS + table_index * OUTPUTS + k];
    endfunction

    // Core current against code
    // Each set bit shorts its segment and removes its share g of the array's
    // resistance at code 0, and the current goes as the array's conductance.
    function automatic real core_current(input logic [4:0] code);
        real removed;
        removed = 0.0;
        for (int b = 0; b < BITS; b++) begin
            if (code[b]) removed = removed + value[2 + b];
        end
        return value[0] / (1.0 - removed);
    endfunction

    // Output current in amperes
    function automatic real output_current(input int k, input logic [4:0] code,
                                           input real supply, input real celsius);
        real dv, dt;
        dv = supply - VDD_REF;
        dt = celsius - TEMP_REF;
        return core_current(code) * per_output(0, k)
            * (1.0 + per_output(1, k) * dv + per_output(2, k) * dv * dv)
            * (1.0 + per_output(3, k) * dt + per_output(4, k) * dt * dt) * 1e-6;
    endfunction

    // Wake time against code
    // The fit measures the wake time at code 16, and it scales as the inverse
    // of the core current, which charges the bias lines.
    function automatic real wake_time(input logic [4:0] code);
        return value[1] * core_current(5'd16) / core_current(code);
    endfunction

    // Read one "name value" file, stopping on any missing, repeated, unknown
    // or unreadable entry
    initial begin : read_parameters
        string path, line, name, text, extra;
        int file, fields, line_number, index, given;
        real number;
        logic seen [0:PARAMETERS-1];

        for (int i = 0; i < PARAMETERS; i++) seen[i] = 1'b0;
        if (!$value$plusargs("krevo_params=%s", path)) path = PARAM_FILE;
        if (path == "") $fatal(1, "krevo_bias: no parameter file (+krevo_params=FILE)");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "krevo_bias: cannot open parameter file %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            name = "";
            text = "";
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "krevo_bias: %s line %0d is not \"name value\"", path, line_number);
            if ($sscanf(text, "%f%s", number, extra) != 1 || number != number
                    || number > 1e30 || number < -1e30)
                $fatal(1, "krevo_bias: %s line %0d: %s = \"%s\" is not a finite number",
                       path, line_number, name, text);

            index = -1;
            for (int i = 0; i < PARAMETERS; i++) begin
                if (name == parameter_name(i)) index = i;
            end
            if (index < 0) $fatal(1, "krevo_bias: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index]) $fatal(1, "krevo_bias: %s repeats %s", path, name);
            seen[index] = 1'b1;
            value[index] = number;
        end
        $fclose(file);

        // Check that every parameter was given
        given = 0;
        for (int i = 0; i < PARAMETERS; i++) begin
            if (seen[i]) given++;
            else $display("krevo_bias: %s has no %s", path, parameter_name(i));
        end
        if (given != PARAMETERS)
            $fatal(1, "krevo_bias: %s gives %0d of the %0d parameters", path, given, PARAMETERS);
        if (!(value[0] > 0.0) || !(value[1] > 0.0))
            $fatal(1, "krevo_bias: %s needs a positive core_ua and wake_ns", path);
        loaded = 1'b1;
    end

    // Wake-up after pd_n rises, power-down at once when it falls
    // Each change of pd_n starts a new generation, and the delayed token of
    // an older one no longer matches, so an aborted wake never completes.
    always @(pd_n or loaded) begin
        wake_generation = wake_generation + 1;
        if (pd_n === 1'b1 && loaded) begin
            wake_token <= #(wake_time(trim)) wake_generation;
        end
    end

    assign settled = loaded && pd_n === 1'b1 && wake_token == wake_generation;

    // Output currents, zero in power-down and until the wake time has passed
    always @(settled or trim or vdd or temp or test_en) begin
        isink0   = settled ? output_current(0, trim, vdd, temp) : 0.0;
        isink1   = settled ? output_current(1, trim, vdd, temp) : 0.0;
        isink2   = settled ? output_current(2, trim, vdd, temp) : 0.0;
        isink3   = settled ? output_current(3, trim, vdd, temp) : 0.0;
        isource0 = settled ? output_current(4, trim, vdd, temp) : 0.0;
        isource1 = settled ? output_current(5, trim, vdd, temp) : 0.0;
        itest    = settled && test_en === 1'b1 ? output_current(6, trim, vdd, temp) : 0.0;
    end

endmodule
