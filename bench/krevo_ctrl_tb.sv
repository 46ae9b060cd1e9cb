// Krevo controller testbench

`timescale 1ns / 1ps

module krevo_ctrl_tb;

    localparam real PERIOD         = 31.25;
    localparam int  WAKE_CYCLES    = 48;
    localparam int  STANDBY_CYCLES = 16;
    localparam int  CORE_CYCLES    = 48;
    localparam int  LATENCY        = 3;
    localparam int  OUTPUTS        = 7;
    localparam real TOLERANCE      = 0.01;
    localparam real SETTLE         = 2000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake_req = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_value = 5'd0;
    logic       test_mode = 1'b0;
    logic       standby_mode = 1'b0;
    logic       pd_n;
    logic       ready;
    logic [4:0] trim;
    logic       test_en;
    logic       standby;

    real vdd  = 1.2;
    real temp = 27.0;
    real isink0, isink1, isink2, isink3, isource0, isource1, itest, iptat;

    int  failures = 0;
    bit  watching = 1'b0;
    real pd_rise = -1.0;
    real pd_high = 0.0;
    real ready_rise;
    int  ready_rises = 0;
    int  expected_cycles = WAKE_CYCLES;
    real core_change = 0.0;
    int  core_lead = 0;
    real at_ready [0:OUTPUTS-1];
    real at_code0 [0:OUTPUTS-1];
    real at_code16 [0:OUTPUTS-1];
    real at_code31 [0:OUTPUTS-1];
    real ptat_at_ready;
    real ptat_at_code0, ptat_at_code16, ptat_at_code31;

    krevo_ctrl #(
        .WAKE_CYCLES    (WAKE_CYCLES),
        .STANDBY_CYCLES (STANDBY_CYCLES),
        .CORE_CYCLES    (CORE_CYCLES)
    ) dut (.*);

    krevo_bias model (
        .vdd      (vdd),
        .temp     (temp),
        .pd_n     (pd_n),
        .standby  (standby),
        .trim     (trim),
        .test_en  (test_en),
        .isink0   (isink0),
        .isink1   (isink1),
        .isink2   (isink2),
        .isink3   (isink3),
        .isource0 (isource0),
        .isource1 (isource1),
        .itest    (itest),
        .iptat    (iptat)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic real output_value(input int k);
        case (k)
            0: return isink0;
            1: return isink1;
            2: return isink2;
            3: return isink3;
            4: return isource0;
            5: return isource1;
            default: return itest;
        endcase
    endfunction

    task automatic check(input bit passed, input string what);
        if (!passed) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Watch ready against pd_n
    // Both can change on one edge, so the check waits 1 ps for the edge's
    // updates to land and then judges the state they leave.
    always @(pd_n or ready) begin
        #0.001;
        if (watching)
            check(ready === 1'b0 || pd_n === 1'b1,
                  $sformatf("ready is %b while pd_n is %b", ready, pd_n));
    end

    // Note when standby rises or the code changes
    always @(posedge standby or trim) core_change = $realtime;

    // Time the wake-up from pd_n
    always @(pd_n) begin
        if (pd_n === 1'b1) begin
            pd_rise = $realtime;
            core_lead = $rtoi((pd_rise - core_change) / PERIOD + 0.5);
        end else begin
            if (pd_rise >= 0.0) pd_high = ($realtime - pd_rise) / PERIOD;
            pd_rise = -1.0;
        end
    end

    // Judge each rise of ready and take the outputs at that instant
    always @(ready) begin
        if (ready === 1'b1) begin
            ready_rise = $realtime;
            #0.001;
            ready_rises++;
            for (int k = 0; k < OUTPUTS; k++) at_ready[k] = output_value(k);
            ptat_at_ready = iptat;
            if (watching && pd_rise >= 0.0) begin
                real cycles;
                cycles = (ready_rise - pd_rise) / PERIOD;
                $display("ctrl: ready rose %0.2f cycles after pd_n, %0d expected", cycles, expected_cycles);
                check(cycles > expected_cycles - 0.01,
                      $sformatf("ready rose after only %0.2f cycles of pd_n high", cycles));
                check(cycles < expected_cycles + 0.01,
                      $sformatf("ready rose late, %0.2f cycles after pd_n", cycles));
            end
        end
    end

    // Reset the controller and check that it leaves power-down
    // The outputs are unknown until the first reset has acted, so the watch
    // on ready starts only then.
    task automatic reset_controller();
        $display("ctrl: reset");
        @(negedge clk) rst_n = 1'b0;
        repeat (4) @(negedge clk);
        check(pd_n === 1'b0 && ready === 1'b0,
              $sformatf("pd_n is %b and ready %b in reset", pd_n, ready));
        check(standby === 1'b0, $sformatf("standby is %b in reset", standby));
        watching = 1'b1;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(pd_n === 1'b0, $sformatf("pd_n is %b after reset", pd_n));
        check(ready === 1'b0, $sformatf("ready is %b after reset", ready));
        check(standby === standby_mode,
              $sformatf("standby is %b after reset with standby_mode %b", standby, standby_mode));
    endtask

    // Check that pd_n, ready and every output are off
    task automatic check_off(input string when);
        check(pd_n === 1'b0 && ready === 1'b0,
              $sformatf("pd_n is %b and ready %b %s", pd_n, ready, when));
        for (int k = 0; k < OUTPUTS; k++)
            check(output_value(k) == 0.0,
                  $sformatf("%s carries %g A %s", model.output_name(k), output_value(k), when));
        check(iptat == 0.0, $sformatf("iptat carries %g A %s", iptat, when));
    endtask

    // Raise the request and wait for pd_n
    task automatic raise_request();
        int edges;
        @(negedge clk) wake_req = 1'b1;
        edges = 0;
        while (pd_n !== 1'b1 && edges < LATENCY + 2) begin
            @(negedge clk);
            edges++;
        end
        if (pd_n === 1'b1)
            check(edges <= LATENCY, $sformatf("pd_n rose %0d edges after the request", edges));
        else
            check(1'b0, $sformatf("pd_n is %b %0d edges after the request rose", pd_n, edges));
    endtask

    // Drop the request and check that pd_n and ready follow
    // pd_n is watched for two edges beyond the latency, because after a
    // short request it can still be on its way up when the request drops.
    task automatic drop_request();
        int fell;
        @(negedge clk) wake_req = 1'b0;
        fell = 0;
        for (int step = 1; step <= LATENCY + 2; step++) begin
            @(negedge clk);
            if (pd_n !== 1'b0) begin
                fell = step + 1;
                check(step < LATENCY,
                      $sformatf("pd_n is %b %0d edges after the request dropped", pd_n, step));
            end
        end
        $display("ctrl: pd_n fell %0d edges after the request dropped", fell);
        check(ready === 1'b0, $sformatf("ready is %b after pd_n fell", ready));
        check_off(standby === 1'b1 ? "in standby" : "in power-down");
    endtask

    // Wait for ready, then compare the outputs with their values later on
    task automatic wake_and_settle(input int cycles);
        int   rises;
        int   edges;
        int   checked;
        real  final_value;
        bit   expect_on;

        $display("ctrl: wake with standby %b and trim %0d, %0d cycles expected", standby, trim, cycles);
        expected_cycles = cycles;
        rises = ready_rises;
        raise_request();
        edges = 0;
        while (ready !== 1'b1 && edges < WAKE_CYCLES + 4) begin
            @(negedge clk);
            edges++;
        end
        check(ready === 1'b1, $sformatf("ready never rose, %0d edges after pd_n", edges));
        if (ready_rises == rises) return;

        #(SETTLE);
        checked = failures;
        for (int k = 0; k < OUTPUTS; k++) begin
            final_value = output_value(k);
            expect_on = k < OUTPUTS - 1 || test_en === 1'b1;
            if (expect_on)
                check(final_value > 0.0,
                      $sformatf("%s carries no current %0.0f ns after ready", model.output_name(k), SETTLE));
            else
                check(final_value == 0.0,
                      $sformatf("%s carries %g A with test_en low", model.output_name(k), final_value));
            check(at_ready[k] >= final_value - TOLERANCE * final_value
                  && at_ready[k] <= final_value + TOLERANCE * final_value,
                  $sformatf("%s is %g A when ready rises, final %g A", model.output_name(k),
                            at_ready[k], final_value));
        end
        check(iptat > 0.0, $sformatf("iptat carries no current %0.0f ns after ready", SETTLE));
        check(ptat_at_ready >= iptat - TOLERANCE * iptat && ptat_at_ready <= iptat + TOLERANCE * iptat,
              $sformatf("iptat is %g A when ready rises, final %g A", ptat_at_ready, iptat));
        if (failures == checked)
            $display("ctrl: outputs at ready within %0.0f%% of their final values (isink0 %0.4f uA, itest %0.4f uA, iptat %0.4f uA)",
                     100.0 * TOLERANCE, 1e6 * isink0, 1e6 * itest, 1e6 * iptat);
    endtask

    // Withdraw the request after the controller has counted some cycles
    // The request reaches the count LATENCY edges after it changes, and the
    // count starts on the edge after pd_n rises, so dropping it after
    // count + 1 edges leaves the count at exactly that value when pd_n falls.
    task automatic withdraw_at(input int count, input int cycles);
        $display("ctrl: request withdrawn at count %0d", count);
        expected_cycles = cycles;
        @(negedge clk) wake_req = 1'b1;
        repeat (count + 1) @(posedge clk);
        drop_request();
        $display("ctrl: pd_n was high for %0.2f cycles", pd_high);
        repeat (6) @(negedge clk);
        wake_and_settle(cycles);
    endtask

    // Load a trim code and check that it reaches the port
    task automatic load_trim(input logic [4:0] code);
        @(negedge clk) begin
            trim_value = code;
            trim_load = 1'b1;
        end
        @(negedge clk) trim_load = 1'b0;
        check(trim === code, $sformatf("trim is %b after loading %b", trim, code));
        $display("ctrl: trim code %0d loaded", code);
    endtask

    // Set test_mode and check test_en two edges on
    task automatic set_test_mode(input logic value);
        @(negedge clk) test_mode = value;
        repeat (2) @(negedge clk);
        check(test_en === value, $sformatf("test_en is %b with test_mode %b", test_en, value));
    endtask

    // Set standby_mode and check standby on the next edge
    task automatic set_standby_mode(input logic value);
        @(negedge clk) standby_mode = value;
        check(standby === ~value, $sformatf("standby is %b before the edge", standby));
        @(posedge clk) #0.001;
        check(standby === value, $sformatf("standby is %b one edge after standby_mode %b", standby, value));
        @(negedge clk);
    endtask

    // Wake with pd_n rising a given number of edges after the core's last
    // change, the rise of standby or a new trim code
    // The change lands on the edge after the negedge where it was set, and a
    // request raised on the following negedge reaches pd_n on the fourth
    // edge from there. The core count starts on the edge after the change,
    // so the short count applies from CORE_CYCLES + 1 edges on.
    task automatic wake_after(input int distance, input int cycles);
        repeat (distance - 4) @(negedge clk);
        wake_and_settle(cycles);
        $display("ctrl: pd_n rose %0d edges after the core's last change", core_lead);
        check(core_lead == distance,
              $sformatf("pd_n rose %0d edges after the core's last change, not %0d", core_lead, distance));
    endtask

    // Change standby while awake and check that nothing else moves
    task automatic toggle_standby_awake(input logic value);
        real awake_values [0:OUTPUTS-1];
        real awake_ptat;
        for (int k = 0; k < OUTPUTS; k++) awake_values[k] = output_value(k);
        awake_ptat = iptat;
        set_standby_mode(value);
        repeat (4) @(negedge clk);
        check(pd_n === 1'b1 && ready === 1'b1,
              $sformatf("pd_n is %b and ready %b after standby went to %b while awake", pd_n, ready, value));
        for (int k = 0; k < OUTPUTS; k++)
            check(output_value(k) == awake_values[k],
                  $sformatf("%s moved when standby went to %b while awake", model.output_name(k), value));
        check(iptat == awake_ptat, $sformatf("iptat moved when standby went to %b while awake", value));
    endtask

    // Copy the settled outputs at one code
    task automatic record_code(input int code);
        for (int k = 0; k < OUTPUTS; k++) begin
            case (code)
                0:  at_code0[k] = output_value(k);
                16: at_code16[k] = output_value(k);
                default: at_code31[k] = output_value(k);
            endcase
        end
        case (code)
            0:  ptat_at_code0 = iptat;
            16: ptat_at_code16 = iptat;
            default: ptat_at_code31 = iptat;
        endcase
    endtask

    // Stop a hung run
    initial begin
        #500000;
        check(1'b0, "watchdog expired");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // Reset with every input known
        reset_controller();
        check(trim === 5'd16, $sformatf("trim is %b after reset", trim));
        check(test_en === 1'b0, $sformatf("test_en is %b after reset", test_en));

        // Hold the trim code while trim_load is low
        @(negedge clk) trim_value = 5'd5;
        repeat (3) @(negedge clk);
        check(trim === 5'd16, $sformatf("trim is %b without a load", trim));

        // Follow test_mode
        $display("ctrl: test_mode");
        set_test_mode(1'b1);
        set_test_mode(1'b0);

        // Wake at the reset code, then withdraw after ready
        $display("ctrl: wake at the reset code");
        wake_and_settle(WAKE_CYCLES);
        $display("ctrl: request withdrawn after ready");
        drop_request();
        repeat (6) @(negedge clk);
        wake_and_settle(WAKE_CYCLES);
        drop_request();

        // Withdraw during the count, each time from a fresh reset
        reset_controller();
        withdraw_at(1, WAKE_CYCLES);
        drop_request();
        reset_controller();
        withdraw_at(40, WAKE_CYCLES);
        drop_request();
        reset_controller();
        withdraw_at(47, WAKE_CYCLES);
        drop_request();

        // Wake at each trim code with the test output on
        set_test_mode(1'b1);
        load_trim(5'd0);
        wake_and_settle(WAKE_CYCLES);
        record_code(0);
        drop_request();
        load_trim(5'd16);
        wake_and_settle(WAKE_CYCLES);
        record_code(16);
        drop_request();
        load_trim(5'd31);
        wake_and_settle(WAKE_CYCLES);
        record_code(31);

        // Order the currents by code
        for (int k = 0; k < OUTPUTS; k++) begin
            $display("ctrl: %s %0.4f, %0.4f, %0.4f uA at codes 0, 16, 31", model.output_name(k),
                     1e6 * at_code0[k], 1e6 * at_code16[k], 1e6 * at_code31[k]);
            check(at_code31[k] > at_code16[k] && at_code16[k] > at_code0[k],
                  $sformatf("%s does not rise with the trim code", model.output_name(k)));
        end

        // Hold iptat, which has a loop of its own, at every code
        $display("ctrl: iptat %0.4f, %0.4f, %0.4f uA at codes 0, 16, 31",
                 1e6 * ptat_at_code0, 1e6 * ptat_at_code16, 1e6 * ptat_at_code31);
        check(ptat_at_code0 == ptat_at_code16 && ptat_at_code16 == ptat_at_code31,
              "iptat moves with the trim code");

        // Turn the test output off while awake
        set_test_mode(1'b0);
        check(itest == 0.0, $sformatf("itest carries %g A with test_en low", itest));
        check(isink0 > 0.0, "isink0 stopped with test_en");
        drop_request();

        // Reset in standby, then hold every output off while the core runs
        $display("ctrl: standby");
        set_standby_mode(1'b1);
        reset_controller();
        repeat (CORE_CYCLES + 8) @(negedge clk);
        check_off("in standby");

        // Wake from the running core, then withdraw during the short count
        $display("ctrl: wake from standby");
        wake_and_settle(STANDBY_CYCLES);
        drop_request();
        withdraw_at(1, STANDBY_CYCLES);
        drop_request();
        withdraw_at(STANDBY_CYCLES - 1, STANDBY_CYCLES);
        drop_request();

        // Wake from standby at the end codes with the test output on
        // Code 0 has the least core current and the longest standby wake.
        $display("ctrl: wake from standby at codes 0 and 31");
        set_test_mode(1'b1);
        load_trim(5'd0);
        wake_after(CORE_CYCLES + 8, STANDBY_CYCLES);
        drop_request();
        load_trim(5'd31);
        wake_after(CORE_CYCLES + 8, STANDBY_CYCLES);
        drop_request();
        set_test_mode(1'b0);

        // Load a code in standby well inside, just inside and just past the limit
        $display("ctrl: trim loaded in standby");
        load_trim(5'd0);
        wake_after(CORE_CYCLES / 2, WAKE_CYCLES);
        drop_request();
        load_trim(5'd31);
        wake_after(CORE_CYCLES, WAKE_CYCLES);
        drop_request();
        load_trim(5'd16);
        wake_after(CORE_CYCLES + 1, STANDBY_CYCLES);
        drop_request();

        // Raise standby well inside, just inside and just past the limit
        $display("ctrl: standby raised before the request");
        set_standby_mode(1'b0);
        repeat (4) @(negedge clk);
        set_standby_mode(1'b1);
        wake_after(CORE_CYCLES / 2, WAKE_CYCLES);
        drop_request();
        set_standby_mode(1'b0);
        repeat (4) @(negedge clk);
        set_standby_mode(1'b1);
        wake_after(CORE_CYCLES, WAKE_CYCLES);
        drop_request();
        set_standby_mode(1'b0);
        repeat (4) @(negedge clk);
        set_standby_mode(1'b1);
        wake_after(CORE_CYCLES + 1, STANDBY_CYCLES);
        drop_request();

        // Wake cold after standby
        $display("ctrl: cold wake after standby");
        set_standby_mode(1'b0);
        repeat (CORE_CYCLES + 8) @(negedge clk);
        check_off("in power-down");
        wake_and_settle(WAKE_CYCLES);

        // Enter standby while awake, then wake at once from it
        $display("ctrl: standby changed while awake");
        toggle_standby_awake(1'b1);
        drop_request();
        wake_and_settle(STANDBY_CYCLES);

        // Leave standby while awake, then wake at once from power-down
        toggle_standby_awake(1'b0);
        drop_request();
        wake_and_settle(WAKE_CYCLES);
        drop_request();

        // Lower standby on the edge before pd_n rises
        // The core then stops for one cycle, which the count has not yet
        // seen on the edge where pd_n rises.
        $display("ctrl: standby lowered on the edge before pd_n rises");
        set_standby_mode(1'b1);
        repeat (CORE_CYCLES + 8) @(negedge clk);
        fork
            wake_and_settle(WAKE_CYCLES);
            begin : lower_standby
                real fell;
                repeat (2) @(negedge clk);
                standby_mode = 1'b0;
                @(negedge standby) fell = $realtime;
                @(posedge pd_n) check($realtime - fell > PERIOD - 0.01 && $realtime - fell < PERIOD + 0.01,
                                      $sformatf("standby fell %0.2f ns before pd_n rose", $realtime - fell));
            end
        join
        drop_request();

        // Load a code on the edge where pd_n rises from standby
        $display("ctrl: trim loaded on the edge where pd_n rises");
        set_standby_mode(1'b1);
        repeat (CORE_CYCLES + 8) @(negedge clk);
        fork
            wake_and_settle(WAKE_CYCLES);
            begin : load_on_rise
                real changed, rose;
                repeat (3) @(negedge clk);
                trim_value = 5'd5;
                trim_load = 1'b1;
                fork
                    @(trim) changed = $realtime;
                    @(posedge pd_n) rose = $realtime;
                join
                @(negedge clk) trim_load = 1'b0;
                check(changed == rose, $sformatf("trim changed %0.2f ns from the rise of pd_n", changed - rose));
            end
        join
        drop_request();
        set_standby_mode(1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
