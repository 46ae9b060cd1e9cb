// Krevo model reader

`timescale 1ns / 1ps

module model_tb;

    real        vdd = 1.2;
    real        temp = 27.0;
    logic       pd_n = 1'b0;
    logic       standby = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       test_en = 1'b1;
    real        isink0, isink1, isink2, isink3, isource0, isource1, itest, iptat;

    krevo_bias dut (
        .vdd(vdd), .temp(temp), .pd_n(pd_n), .standby(standby), .trim(trim), .test_en(test_en),
        .isink0(isink0), .isink1(isink1), .isink2(isink2), .isink3(isink3),
        .isource0(isource0), .isource1(isource1), .itest(itest), .iptat(iptat)
    );

    // Read each point as "code vdd temp" and print the outputs in uA, then
    // each wake as "code standby" and print the wake times in ns of the
    // outputs and of iptat
    initial begin : run_points
        string path, line;
        int file, code, flag, fields, count;
        real supply, celsius, released, outputs_up, ptat_up;
        bit any;

        any = 1'b0;
        count = 0;
        if ($value$plusargs("points=%s", path)) begin
            any = 1'b1;
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model_tb: cannot open %s", path);

            // Wake the model once, well past its wake time
            #10 pd_n = 1'b1;
            #20000;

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
                $display("point %0d %.4f %.2f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", code, supply, celsius,
                         isink0 * 1e6, isink1 * 1e6, isink2 * 1e6, isink3 * 1e6,
                         isource0 * 1e6, isource1 * 1e6, itest * 1e6, iptat * 1e6);
                count++;
            end
            $fclose(file);
        end

        if ($value$plusargs("wakes=%s", path)) begin
            any = 1'b1;
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
            vdd = 1.2;
            temp = 27.0;
            while (!$feof(file)) begin
                line = "";
                if ($fgets(line, file) == 0) break;
                fields = $sscanf(line, "%d %d", code, flag);
                if (fields <= 0) continue;
                if (fields != 2 || code < 0 || code > 31 || flag < 0 || flag > 1)
                    $fatal(1, "model_tb: bad wake \"%s\"", line);

                // Sleep long enough for any core to settle, then wake
                pd_n = 1'b0;
                trim = code[4:0];
                standby = flag[0];
                #20000;
                pd_n = 1'b1;
                released = $realtime;
                outputs_up = -1.0;
                ptat_up = -1.0;
                fork : wait_wake
                    begin
                        fork
                            begin wait (isink0 != 0.0); outputs_up = $realtime - released; end
                            begin wait (iptat != 0.0); ptat_up = $realtime - released; end
                        join
                    end
                    #20000;
                join_any
                disable wait_wake;
                if (outputs_up < 0.0 || ptat_up < 0.0)
                    $fatal(1, "model_tb: no wake within 20 us at code %0d", code);
                $display("wake %0d %0d %.3f %.3f", code, flag, outputs_up, ptat_up);
                count++;
            end
            $fclose(file);
        end

        if (!any) $fatal(1, "model_tb: no +points=FILE or +wakes=FILE");
        if (count == 0) $fatal(1, "model_tb: the files hold no point");
        $display("model_tb: %0d points", count);
        $finish;
    end

endmodule
