// Krevo bias macro, real-number model

`timescale 1ns / 1ps

module krevo_bias #(
    parameter string PARAM_FILE = ""
) (
    input  real        vdd,
    input  real        temp,
    input  logic       pd_n,
    input  logic       standby,
    input  logic [4:0] trim,
    input  logic       test_en,
    output real        isink0,
    output real        isink1,
    output real        isink2,
    output real        isink3,
    output real        isource0,
    output real        isource1,
    output real        itest,
    output real        iptat
);

    localparam real VDD_REF  = 1.2;
    localparam real TEMP_REF = 27.0;
    localparam int  OUTPUTS  = 7;
    localparam int  BITS     = 5;

    // Parameters from the fit, read once at time 0
    localparam int CORE_UA         = 0;
    localparam int WAKE_NS         = 1;
    localparam int STANDBY_WAKE_NS = 2;
    localparam int TRIM_G          = 3;
    localparam int PER_OUTPUT      = TRIM_G + BITS;
    localparam int PTAT_UA         = PER_OUTPUT + 5 * OUTPUTS;
    localparam int PTAT_WAKE_NS    = PTAT_UA + 1;
    localparam int PTAT_STANDBY_NS = PTAT_UA + 2;
    localparam int PTAT_SUPPLY1    = PTAT_UA + 3;
    localparam int PTAT_SUPPLY2    = PTAT_UA + 4;
    localparam int PTAT_TEMP1      = PTAT_UA + 5;
    localparam int PTAT_TEMP2      = PTAT_UA + 6;
    localparam int PARAMETERS      = PTAT_UA + 7;
    real  value [0:PARAMETERS-1];
    logic loaded = 1'b0;

    logic       core_on = 1'b0;
    logic [4:0] core_code;
    real        core_start = 0.0;
    logic       core_settled;
    real        wake_delay;
    real        wake_start = -1.0;
    int         wake_generation = 0;
    int         wake_token = -1;
    logic       woken = 1'b0;
    logic       settled;
    real        ptat_start = 0.0;
    real        ptat_delay;
    int         ptat_token = -1;
    logic       ptat_woken = 1'b0;
    logic       loop_settled;
    logic       ptat_settled;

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
        string name;
        if (index == CORE_UA) return "core_ua";
        if (index == WAKE_NS) return "wake_ns";
        if (index == STANDBY_WAKE_NS) return "standby_wake_ns";
        if (index < PER_OUTPUT) return $sformatf("trim_g%0d", index - TRIM_G);
        if (index == PTAT_UA) return "ptat_ua";
        if (index == PTAT_WAKE_NS) return "ptat_wake_ns";
        if (index == PTAT_STANDBY_NS) return "ptat_standby_wake_ns";
        if (index == PTAT_SUPPLY1) return "supply1_iptat";
        if (index == PTAT_SUPPLY2) return "supply2_iptat";
        if (index == PTAT_TEMP1) return "temp1_iptat";
        if (index == PTAT_TEMP2) return "temp2_iptat";
        name = output_name((index - PER_OUTPUT) % OUTPUTS);
        case ((index - PER_OUTPUT) / OUTPUTS)
            0: return {"ratio_", name};
            1: return {"supply1_", name};
            2: return {"supply2_", name};
            3: return {"temp1_", name};
            default: return {"temp2_", name};
        endcase
    endfunction

    function automatic real per_output(input int table_index, input int k);
        return value[PER_OUTPUT + table_index * OUTPUTS + k];
    endfunction

    // Core current against code
    // Each set bit shorts its segment and removes its share g of the array's
    // resistance at code 0, and the current goes as the array's conductance.
    function automatic real core_current(input logic [4:0] code);
        real removed;
        removed = 0.0;
        for (int b = 0; b < BITS; b++) begin
            if (code[b]) removed = removed + value[TRIM_G + b];
        end
        return value[CORE_UA] / (1.0 - removed);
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

    // PTAT output in amperes
    // Its own loop sets it, so it takes neither the core current nor the code.
    function automatic real ptat_current(input real supply, input real celsius);
        real dv, dt;
        dv = supply - VDD_REF;
        dt = celsius - TEMP_REF;
        return value[PTAT_UA]
            * (1.0 + value[PTAT_SUPPLY1] * dv + value[PTAT_SUPPLY2] * dv * dv)
            * (1.0 + value[PTAT_TEMP1] * dt + value[PTAT_TEMP2] * dt * dt) * 1e-6;
    endfunction

    // Wake times against code
    // The fit measures both wake times at code 16, and they scale as the
    // inverse of the core current, which charges the bias lines.
    function automatic real wake_time(input logic [4:0] code);
        return value[WAKE_NS] * core_current(5'd16) / core_current(code);
    endfunction

    function automatic real standby_wake_time(input logic [4:0] code);
        return value[STANDBY_WAKE_NS] * core_current(5'd16) / core_current(code);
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
        if (!(value[CORE_UA] > 0.0) || !(value[WAKE_NS] > 0.0) || !(value[STANDBY_WAKE_NS] > 0.0))
            $fatal(1, "krevo_bias: %s needs a positive core_ua, wake_ns and standby_wake_ns", path);
        if (!(value[PTAT_UA] > 0.0) || !(value[PTAT_WAKE_NS] > 0.0) || !(value[PTAT_STANDBY_NS] > 0.0))
            $fatal(1, "krevo_bias: %s needs a positive ptat_ua, ptat_wake_ns and ptat_standby_wake_ns", path);
        loaded = 1'b1;
    end

    // Core settling and wake-up
    // Only the delayed token of the current generation sets woken, so an
    // aborted wake never completes. pd_n, standby and trim can change at one
    // instant in any order, so the wake is decided again on every event at
    // the instant pd_n rose. The PTAT loop runs in the same modes as the core
    // but ignores the code, and its output keeps wake times of its own.
    always @(pd_n or standby or trim or loaded) begin
        // Restart the core's settling when it starts or takes a new code,
        // and the PTAT loop's when it starts
        if (loaded && (pd_n === 1'b1 || standby === 1'b1)) begin
            if (!core_on) ptat_start = $realtime;
            if (!core_on || trim !== core_code) core_start = $realtime;
            core_on = 1'b1;
        end else begin
            core_on = 1'b0;
        end
        core_code = trim;

        if (!(loaded && pd_n === 1'b1)) begin
            // Power down at once
            wake_generation = wake_generation + 1;
            wake_start = -1.0;
            woken = 1'b0;
            ptat_woken = 1'b0;
        end else if (wake_start < 0.0 || wake_start == $realtime) begin
            // Wake from a settled core in the standby time, otherwise cold
            wake_start = $realtime;
            wake_generation = wake_generation + 1;
            core_settled = $realtime - core_start >= wake_time(trim);
            wake_delay = core_settled ? standby_wake_time(trim) : wake_time(trim);
            wake_token <= #(wake_delay) wake_generation;

            // Likewise for the PTAT loop
            loop_settled = $realtime - ptat_start >= value[PTAT_WAKE_NS];
            ptat_delay = loop_settled ? value[PTAT_STANDBY_NS] : value[PTAT_WAKE_NS];
            ptat_token <= #(ptat_delay) wake_generation;
        end
    end

    always @(wake_token) begin
        if (wake_token == wake_generation) woken = 1'b1;
    end

    always @(ptat_token) begin
        if (ptat_token == wake_generation) ptat_woken = 1'b1;
    end

    assign settled = loaded && pd_n === 1'b1 && woken;
    assign ptat_settled = loaded && pd_n === 1'b1 && ptat_woken;

    // Output currents, zero in power-down and until the wake time has passed
    always @(settled or ptat_settled or trim or vdd or temp or test_en) begin
        isink0   = settled ? output_current(0, trim, vdd, temp) : 0.0;
        isink1   = settled ? output_current(1, trim, vdd, temp) : 0.0;
        isink2   = settled ? output_current(2, trim, vdd, temp) : 0.0;
        isink3   = settled ? output_current(3, trim, vdd, temp) : 0.0;
        isource0 = settled ? output_current(4, trim, vdd, temp) : 0.0;
        isource1 = settled ? output_current(5, trim, vdd, temp) : 0.0;
        itest    = settled && test_en === 1'b1 ? output_current(6, trim, vdd, temp) : 0.0;
        iptat    = ptat_settled ? ptat_current(vdd, temp) : 0.0;
    end

endmodule
