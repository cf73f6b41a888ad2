// ============================================================================
// eskbq6_settle_tb.sv   Model settle at the rise of settled, range_ctrl
// ============================================================================

`timescale 1ns/1ps

module eskbq6_settle_tb;

    localparam real CLK_NS = 500.0;
    localparam real STEP_V = 0.25;

    int  final_periods;
    real in = 0.0;
    real out;
    logic clk = 0, rst_n = 0, range_hi = 1;
    logic fclk, quarter_b, clear_n, settled;

    range_ctrl logic_block (.*);
    eskbq6_model dut (.in(in), .fclk(fclk), .quarter_b(quarter_b), .out(out));

    initial
        if (!$value$plusargs("final_periods=%d", final_periods))
            final_periods = 1000;

    always #(CLK_NS / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Output average over each fclk cycle
    // ------------------------------------------------------------------------
    // out is constant between its updates, so its integral is exact.

    real area = 0.0, area_time = 0.0, level = 0.0;
    real cycle_start = -1.0, cycle_area = 0.0, cycle_mean = 0.0;
    int  cycles = 0;

    task automatic integrate;
        area += level * ($realtime - area_time);
        area_time = $realtime;
    endtask

    always @(out) begin
        integrate();
        level = out;
    end

    localparam int KEPT = 4096;

    real kept_means [KEPT];
    int  kept = 0;
    bit  keeping = 0;

    always @(posedge fclk) begin
        integrate();
        if (cycle_start >= 0.0) begin
            cycle_mean = (area - cycle_area) / ($realtime - cycle_start);
            cycles++;
            if (keeping && kept < KEPT) begin
                kept_means[kept] = cycle_mean;
                kept++;
            end
        end
        cycle_start = $realtime;
        cycle_area = area;
    end

    // ------------------------------------------------------------------------
    // Range change with an input step
    // ------------------------------------------------------------------------
    // settled and fclk can rise at the same clk edge, so each reading waits
    // 1 ns for the cycle that ends there. The error is the largest from the
    // rise of settled on, because the highest-Q section still rings then and
    // the error at the rise alone depends on where in a ring it falls.

    real start_level, rise_level, final_level, edge_at, step, error_pct, rise_pct, worst = 0.0;

    task automatic wait_settled(input string name);
        automatic bit rose = 0;
        fork : watch
            begin @(posedge settled); rose = 1; disable watch; end
            begin #(600 * 10 * CLK_NS); disable watch; end
        join
        if (!rose) begin
            $display("FAIL %0.3f us: %s, settled never rose", $realtime / 1000.0, name);
            $finish;
        end
        #1;
    endtask

    function automatic real percent(input real level);
        percent = (level - final_level) / step * 100.0;
        if (percent < 0) percent = -percent;
    endfunction

    task automatic change(input logic level_hi, input real target, input string name);
        #(3 * CLK_NS + 1);
        start_level = cycle_mean;
        edge_at = $realtime;
        range_hi = level_hi;
        in = target;
        wait_settled(name);
        rise_level = cycle_mean;
        $display("%s: settled %0.3f periods after the edge", name,
                 ($realtime - 1 - edge_at) / (level_hi ? CLK_NS : 10 * CLK_NS));
        kept = 0;
        keeping = 1;
        repeat (final_periods) @(posedge fclk);
        #1;
        keeping = 0;
        final_level = cycle_mean;
        step = final_level - start_level;
        if (step == 0.0) begin
            $display("FAIL %s: the output did not move", name);
            $finish;
        end
        rise_pct = percent(rise_level);
        error_pct = rise_pct;
        for (int k = 0; k < kept; k++)
            if (percent(kept_means[k]) > error_pct) error_pct = percent(kept_means[k]);
        if (error_pct > worst) worst = error_pct;
        $display("%s: before %0.6f V, at the rise %0.6f V, final %0.6f V", name, start_level, rise_level, final_level);
        $display("settle_error_at_rise_%s_pct = %0.6g", name, rise_pct);
        $display("settle_error_%s_pct = %0.6g", name, error_pct);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #(5 * CLK_NS + 1) rst_n = 1;
        wait_settled("reset");
        repeat (final_periods) @(posedge fclk);

        change(0, STEP_V, "down");
        change(1, 0.0, "up");

        $display("settle_error_pct = %0.6g", worst);
        $finish;
    end

endmodule
