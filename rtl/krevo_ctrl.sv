// Krevo bias controller

module krevo_ctrl #(
    parameter int WAKE_CYCLES    = 48,
    parameter int STANDBY_CYCLES = 16,
    parameter int CORE_CYCLES    = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake_req,
    input  logic       trim_load,
    input  logic [4:0] trim_value,
    input  logic       test_mode,
    input  logic       standby_mode,
    output logic       pd_n,
    output logic       ready,
    output logic [4:0] trim,
    output logic       test_en,
    output logic       standby
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES > STANDBY_CYCLES ? WAKE_CYCLES : STANDBY_CYCLES);
    localparam int CORE_BITS  = $clog2(CORE_CYCLES + 1);

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [1:0]            wake_sync;
    logic                  awake;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] last_count;
    logic [CORE_BITS-1:0]  core_count;
    logic                  core_settled;
    logic                  warm_wake;

    // Synchronise the reset release
    // The reset asserts at once through the clear, and releases on the
    // second clock edge after rst_n rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    // Synchronise the wake request
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_sync <= 2'b00;
        end else begin
            wake_sync <= {wake_sync[0], wake_req};
        end
    end

    assign awake = wake_sync[1];

    // Count the edges the core has run on one code
    // A trim load moves the core's current, so it restarts the count as a
    // stop does.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            core_count <= '0;
        end else if (!(pd_n || standby) || trim_load) begin
            core_count <= '0;
        end else if (core_count != CORE_BITS'(CORE_CYCLES)) begin
            core_count <= core_count + 1'b1;
        end
    end

    // Judge the core on the edge where pd_n rises
    // The count has not yet taken in the cycle that ends on this edge, so a
    // core stopped during that cycle, or a code loaded on this edge, is
    // caught here directly.
    assign core_settled = (pd_n || standby) && !trim_load
                          && core_count == CORE_BITS'(CORE_CYCLES);

    // Latch it for the wake-up that starts
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            warm_wake <= 1'b0;
        end else if (awake && !pd_n) begin
            warm_wake <= core_settled;
        end
    end

    // Pick the wake-up length
    assign last_count = warm_wake ? COUNT_BITS'(STANDBY_CYCLES - 1) : COUNT_BITS'(WAKE_CYCLES - 1);

    // Release power-down and count the wake-up
    // A withdrawn request lowers pd_n, the count and ready on the same
    // edge, so ready is never high while pd_n is low and a returning
    // request counts its whole wake-up again.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd_n  <= 1'b0;
            ready <= 1'b0;
            count <= '0;
        end else if (!awake) begin
            pd_n  <= 1'b0;
            ready <= 1'b0;
            count <= '0;
        end else begin
            pd_n <= 1'b1;
            if (pd_n && !ready) begin
                if (count == last_count) begin
                    ready <= 1'b1;
                end else begin
                    count <= count + 1'b1;
                end
            end
        end
    end

    // Hold the trim code, the test enable and standby
    // trim_load, test_mode and standby_mode come from registers in the same
    // 32 MHz domain.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim    <= 5'd16;
            test_en <= 1'b0;
            standby <= 1'b0;
        end else begin
            if (trim_load) begin
                trim <= trim_value;
            end
            test_en <= test_mode;
            standby <= standby_mode;
        end
    end

endmodule
