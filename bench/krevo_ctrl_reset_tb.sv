// Krevo controller reset test

`timescale 1ns / 1ps

module krevo_ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       wake_req;
    logic       trim_load;
    logic [4:0] trim_value;
    logic       test_mode;
    logic       standby_mode;
    logic       pd_n;
    logic       ready;
    logic [4:0] trim;
    logic       test_en;
    logic       standby;

    int unknowns = 0;

    krevo_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // Count the output bits that are X or Z
    task automatic sample(input string when);
        logic [8:0] bits;
        int found;
        bits = {pd_n, ready, trim, test_en, standby};
        found = 0;
        for (int b = 0; b < 9; b++) begin
            if (bits[b] !== 1'b0 && bits[b] !== 1'b1) found++;
        end
        unknowns += found;
        $display("reset: %s at %0.3f ns: pd_n %b, ready %b, trim %b, test_en %b, standby %b, %0d unknown",
                 when, $realtime, pd_n, ready, trim, test_en, standby, found);
    endtask

    initial begin
        // Run with every data input unknown
        repeat (3) @(posedge clk);
        $display("reset: before reset, pd_n %b, ready %b, trim %b, test_en %b, standby %b",
                 pd_n, ready, trim, test_en, standby);

        // Assert the reset away from a clock edge
        #5 rst_n = 1'b0;
        #1 sample("1 ns into reset, before any clock edge");
        @(negedge clk) sample("first falling edge in reset");
        repeat (3) @(posedge clk);
        #1 sample("3 rising edges into reset");

        // Drive the inputs known before the release
        // An unknown wake_req, trim_load, test_mode or standby_mode reaches
        // pd_n, trim, test_en or standby within a few edges of the release,
        // which is the input's fault and not the reset's, so only the reset
        // phase runs with them.
        wake_req = 1'b0;
        trim_load = 1'b0;
        trim_value = 5'd0;
        test_mode = 1'b0;
        standby_mode = 1'b0;
        repeat (2) @(negedge clk);
        sample("in reset with the inputs known");

        // Release the reset away from a clock edge
        #3 rst_n = 1'b1;
        #1 sample("1 ns after the release");
        for (int edges = 1; edges <= 6; edges++) begin
            @(posedge clk);
            #1 sample($sformatf("rising edge %0d after the release", edges));
        end
        repeat (10) @(posedge clk);
        #1 sample("rising edge 16 after the release");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
