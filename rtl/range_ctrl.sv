// ============================================================================
// range_ctrl.sv   Clock ratio, bias range and settle flag
// ============================================================================

`timescale 1ns / 1ps

module range_ctrl #(
    parameter int SETTLE_PERIODS = 512,
    parameter int RELEASE_PERIODS = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_hi,
    output logic fclk,
    output logic quarter_b,
    output logic clear_n,
    output logic settled
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta_n, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta_n} <= 2'b00;
        else        {reset_sync_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // ------------------------------------------------------------------------
    // Range synchroniser and applied range
    // ------------------------------------------------------------------------

    logic range_meta, range_sync, range_now;
    logic change;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {range_sync, range_meta} <= 2'b00;
        else               {range_sync, range_meta} <= {range_meta, range_hi};

    assign change = range_sync != range_now;

    // The applied range moves one clock after settled has fallen, so the
    // flag is low before the bias or the clock changes.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n)          range_now <= 1'b0;
        else if (change && !settled) range_now <= range_sync;

    assign quarter_b = range_now;

    // ------------------------------------------------------------------------
    // Prescaler, clk / 10 at 50% duty
    // ------------------------------------------------------------------------

    logic [3:0] count;
    logic       clk_div, div_fell;

    // div_fell is high for the clk period that follows each fall of clk_div.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            count    <= '0;
            clk_div  <= 1'b0;
            div_fell <= 1'b0;
        end else begin
            count    <= (count == 4'd9) ? '0 : count + 4'd1;
            div_fell <= count == 4'd9;
            if (count == 4'd4 || count == 4'd9) clk_div <= !clk_div;
        end

    // ------------------------------------------------------------------------
    // Glitch-free clock switch
    // ------------------------------------------------------------------------

    logic fast_meta, fast_en, slow_meta, slow_en;

    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {fast_en, fast_meta} <= 2'b00;
        else               {fast_en, fast_meta} <= {fast_meta, range_now && !slow_en};

    // The slow pair moves on the first falling edge of clk after clk_div has
    // fallen, four and a half master periods before clk_div rises again. It
    // runs on clk with an enable, not on clk_div, so that no register is
    // clocked by a logic output.
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {slow_en, slow_meta} <= 2'b00;
        else if (div_fell) {slow_en, slow_meta} <= {slow_meta, !range_now && !fast_en};

    assign fclk = (clk && fast_en) || (clk_div && slow_en);

    // ------------------------------------------------------------------------
    // Settle counter and integrator release
    // ------------------------------------------------------------------------

    logic       done, tick;
    logic [9:0] periods;
    logic [2:0] release_count;

    assign done = range_now ? (fast_en && !slow_en) : (slow_en && !fast_en);
    assign tick = range_now || (count == 4'd4);

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            periods <= '0;
            settled <= 1'b0;
        end else if (change || !done) begin
            periods <= '0;
            settled <= 1'b0;
        end else if (tick && !settled) begin
            periods <= periods + 10'd1;
            settled <= periods == 10'(SETTLE_PERIODS);
        end

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n)                                release_count <= '0;
        else if (done && tick && release_count != 3'(RELEASE_PERIODS))
            release_count <= release_count + 3'd1;

    // Active low, so that the zero every co-simulated output starts from
    // holds the integrators in reset.
    assign clear_n = release_count == 3'(RELEASE_PERIODS);

endmodule
