// Krevo model reader

`timescale 1ns / 1ps

module model_tb;

    real        vdd = 1.2;
    real        temp = 27.0;
    logic       pd_n = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       test_en = 1'b1;
    real        isink0, isink1, isink2, isink3, isource0, isource1, itest;

    krevo_bias dut (
        .vdd(vdd), .temp(temp), .pd_n(pd_n), .trim(trim), .test_en(test_en),
        .isink0(isink0), .isink1(isink1), .isink2(isink2), .isink3(isink3),
        .isource0(isource0), .isource1(isource1), .itest(itest)
    );

    // Read each point as "code vdd temp" and print the outputs in uA
    initial begin : run_points
        string path, line;
        int file, code, fields, count;
        real supply, celsius;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "model_tb: no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", path);

        // Wake the model once, well past its wake time
        #10 pd_n = 1'b1;
        #20000;

        count = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            fields = $sscanf(line, "%d %f %f", code, supply, celsius);
            if (fields <= 0) continue;
            if (fields != 3 || code < 0 || code > 31) $fatal(1, "model_tb: bad point \"%s\"", line);
            trim = code[4:0];
            vdd = supply;
            temp = celsius;
            #10;
            $display("point %0d %.4f %.2f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", code, supply, celsius,
                     isink0 * 1e6, isink1 * 1e6, isink2 * 1e6, isink3 * 1e6,
                     isource0 * 1e6, isource1 * 1e6, itest * 1e6);
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "model_tb: %s holds no point", path);
        $display("model_tb: %0d points", count);
        $finish;
    end

endmodule
