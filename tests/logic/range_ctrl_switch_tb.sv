// ============================================================================
// range_ctrl_switch_tb.sv   Pulse, flag and count figures of a range switch
// ============================================================================

`timescale 1ns / 1ps

module range_ctrl_switch_tb;

    localparam real CLK_NS   = 500.0;
    localparam real EDGE_NS  = 2.0;
    localparam int  PHASES   = 32;
    localparam real PHASE_NS = 10 * CLK_NS / PHASES;

    logic clk = 0, rst_n = 0, range_hi = 1;
    logic fclk, quarter_b, clear_n, settled;

    range_ctrl dut (.*);

    // First rising edge at a quarter period, as the transistor bench's
    // digital oscillator has it
    always #(CLK_NS / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Pulse widths of fclk
    // ------------------------------------------------------------------------

    real last_edge = -1, shortest_high = 1e9, shortest_low = 1e9;
    real case_high = 1e9, case_low = 1e9;

    always @(fclk) begin
        if (rst_n && last_edge >= 0) begin
            if (fclk) begin
                if ($realtime - last_edge < shortest_low) shortest_low = $realtime - last_edge;
                if ($realtime - last_edge < case_low) case_low = $realtime - last_edge;
            end else begin
                if ($realtime - last_edge < shortest_high) shortest_high = $realtime - last_edge;
                if ($realtime - last_edge < case_high) case_high = $realtime - last_edge;
            end
        end
        last_edge = $realtime;
    end

    // ------------------------------------------------------------------------
    // Fall and rise of settled after each range_hi edge
    // ------------------------------------------------------------------------
    // The count runs from the last range_hi edge before the rise, in
    // periods of the range that edge selects.

    real edge_at = -1, fall_longest = 0, periods_fewest = 1e9, periods_most = 0;
    real case_fall = 0, case_periods = 0;
    int  falls_owed = 0, falls_seen = 0, counts_seen = 0;
    logic high_at_edge = 0;

    always @(range_hi) if (rst_n) begin
        edge_at = $realtime;
        high_at_edge = settled;
        if (settled) falls_owed++;
    end

    always @(negedge settled) if (rst_n && high_at_edge && edge_at >= 0) begin
        if ($realtime - edge_at > fall_longest) fall_longest = $realtime - edge_at;
        case_fall = $realtime - edge_at;
        falls_seen++;
        high_at_edge = 0;
    end

    always @(posedge settled) if (rst_n && edge_at >= 0) begin
        case_periods = ($realtime - edge_at) / (range_hi ? CLK_NS : 10 * CLK_NS);
        if (case_periods < periods_fewest) periods_fewest = case_periods;
        if (case_periods > periods_most) periods_most = case_periods;
        counts_seen++;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic rose;

    task automatic wait_settled(input string name);
        rose = 0;
        fork : watch
            begin @(posedge settled); rose = 1; disable watch; end
            begin #(600 * 10 * CLK_NS); disable watch; end
        join
        if (!rose) begin
            $display("FAIL %0.3f us: %s, settled never rose", $realtime / 1000.0, name);
            $finish;
        end
    endtask

    task automatic report(input string name);
        $display("%s: high %0.1f ns, low %0.1f ns, fall %0.1f ns, periods %0.3f",
                 name, case_high, case_low, case_fall, case_periods);
        case_high = 1e9;
        case_low = 1e9;
        case_fall = 0;
    endtask

    // range_hi moves EDGE_NS / 2 into its ramp, where the transistor bench's
    // bridge sees it.
    task automatic move(input logic level, input real at_ns);
        if (at_ns < $realtime) begin
            $display("FAIL %0.3f us: range_hi edge due at %0.3f us", $realtime / 1000.0, at_ns / 1000.0);
            $finish;
        end
        #(at_ns - $realtime + EDGE_NS / 2);
        range_hi = level;
    endtask

    real start;

    initial begin

        // transistor bench's edges: reset for 5 periods, range_hi low at
        // period 540, high at 600
        move(1, 5 * CLK_NS);
        rst_n = 1;
        wait_settled("reset");
        move(0, 540 * CLK_NS);
        move(1, 600 * CLK_NS);
        wait_settled("transistor edges");
        report("case transistor bench edges");

        // whole settle in each range, edge phase swept over a slow period
        for (int phase = 0; phase < PHASES; phase++) begin
            start = $realtime + 3000 + phase * PHASE_NS;
            move(0, start);
            wait_settled("down");
            report($sformatf("  down, phase %0d", phase));
            start = $realtime + 3000 + phase * PHASE_NS;
            move(1, start);
            wait_settled("up");
            report($sformatf("  up, phase %0d", phase));
        end

        // low range for 60 periods as in the transistor bench, both edges swept
        for (int phase = 0; phase < PHASES; phase++) begin
            start = $realtime + 3000 + phase * PHASE_NS;
            move(0, start);
            move(1, start + 60 * CLK_NS + (PHASES - 1 - phase) * PHASE_NS / 2);
            wait_settled("back up");
            report($sformatf("  down and back up, phase %0d", phase));
        end

        if (falls_seen != falls_owed) begin
            $display("FAIL settled fell after %0d of %0d range_hi edges", falls_seen, falls_owed);
            $finish;
        end
        $display("cases: %0d falls, %0d counts", falls_seen, counts_seen);
        $display("switch_min_high_ns = %0.3f", shortest_high);
        $display("switch_min_low_ns = %0.3f", shortest_low);
        $display("switch_fall_ns = %0.3f", fall_longest);
        $display("switch_periods = %0.3f", periods_fewest);
        $display("switch_periods = %0.3f", periods_most);
        $finish;
    end

endmodule
