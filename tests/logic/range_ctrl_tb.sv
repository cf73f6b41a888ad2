// ============================================================================
// range_ctrl_tb.sv   Self-checking testbench of range_ctrl
// ============================================================================

`timescale 1ns / 1ps

module range_ctrl_tb;

    localparam real CLK_NS  = 500.0;
    localparam int  SETTLE  = 512;
    localparam int  SEED    = 20261;
    localparam int  RANDOM_CHANGES = 40;

    logic clk = 0, rst_n = 0, range_hi = 0;
    logic fclk, quarter_b, clear_n, settled;
    int   failures = 0;

    range_ctrl dut (.*);

    always #(CLK_NS / 2) clk = !clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic real period_now();
        return quarter_b ? CLK_NS : 10 * CLK_NS;
    endfunction

    // ------------------------------------------------------------------------
    // Port model of the two synchronisers
    // ------------------------------------------------------------------------

    logic reset_meta = 0, reset_sync = 0, range_meta = 0, range_sync = 0;
    real  last_clear = 0, rst_fall = -1;

    always @(negedge rst_n) begin
        rst_fall = $realtime;
        {reset_sync, reset_meta, range_sync, range_meta} = '0;
    end

    logic pending, was_set, quarter_b_0, target;

    always @(posedge clk) begin
        pending   = reset_sync && (range_sync != quarter_b);
        was_set   = settled;
        quarter_b_0 = quarter_b;
        target    = range_sync;
        if (!reset_sync) last_clear = $realtime;
        if (pending) last_clear = $realtime;
        if (rst_n) begin
            range_sync <= reset_sync ? range_meta : 1'b0;
            range_meta <= reset_sync ? range_hi : 1'b0;
            reset_sync <= reset_meta;
            reset_meta <= 1'b1;
        end
        #1;
        if (!rst_n) ;
        else if (pending && was_set && settled)   fail("settled held high with a range change pending");
        else if (pending && was_set && quarter_b != quarter_b_0)
            fail("quarter_b moved at the edge at which settled fell");
        else if (pending && !was_set && quarter_b != target)
            fail("applied range did not follow the synchronised range_hi");
        else if (!pending && quarter_b != quarter_b_0) fail("quarter_b moved with no change pending");
    end

    // ------------------------------------------------------------------------
    // Safe state in reset
    // ------------------------------------------------------------------------
    // The analog core reads all three lines at zero as clock stopped, quarter
    // bias and integrators held, which is also where d_cosim starts them.

    always @(negedge rst_n) #1
        if (!rst_n && {fclk, quarter_b, clear_n, settled} !== 4'b0000)
            fail($sformatf("outputs %b in reset (fclk quarter_b clear_n settled)",
                           {fclk, quarter_b, clear_n, settled}));

    // ------------------------------------------------------------------------
    // Pulse widths of fclk
    // ------------------------------------------------------------------------
    // rst_n stops fclk at once, so a pulse cut at that instant is allowed;
    // clear_n is low from the same instant.

    real last_edge = 0, shortest = 1e9;

    real width;

    always @(fclk) begin
        width = $realtime - last_edge;
        if ($realtime != rst_fall && last_edge > 0) begin
            if (width < CLK_NS / 2) fail($sformatf("fclk pulse of %0.1f ns", width));
            if (width < shortest) shortest = width;
        end
        last_edge = $realtime;
    end

    // ------------------------------------------------------------------------
    // Period, settle count and integrator release
    // ------------------------------------------------------------------------

    real last_rise = -1e12, settled_rose = -1, first_rise = -1, quarter_moved = 0;
    real switch_longest = 0;
    int  ticks = 0, rises_after_reset = 0;

    always @(quarter_b) quarter_moved = $realtime;
    always @(posedge settled) settled_rose = $realtime;

    always @(negedge rst_n) begin
        last_rise = -1e12;
        ticks = 0;
        rises_after_reset = 0;
    end

    real now, interval, previous;

    always @(posedge fclk) begin
        now      = $realtime;
        interval = now - last_rise;
        previous = last_rise;
        last_rise = now;
        #1;
        if (!rst_n) ;
        else begin
            rises_after_reset++;
            if (interval != period_now()) begin
                if (settled) fail($sformatf("fclk period %0.0f ns while settled", interval));
                ticks = 1;
                if (now - quarter_moved > switch_longest && quarter_moved > 0)
                    switch_longest = now - quarter_moved;
            end else if (last_clear >= now) ticks = 0;
            else if (last_clear >= previous) ticks = 1;
            else ticks++;

            if (ticks == SETTLE + 1 && !(settled && settled_rose == now))
                fail($sformatf("settled not risen at fclk edge %0d of the run", ticks));
            if (ticks <= SETTLE && settled) fail($sformatf("settled high after %0d fclk edges", ticks));
            if (rises_after_reset == 4 && clear_n !== 1'b1 && $realtime - quarter_moved > 30 * CLK_NS)
                fail("clear_n still low at the fourth fclk edge");
            if (rises_after_reset < 4 && clear_n !== 1'b0) fail("clear_n high before four fclk edges");
        end
    end

    always @(negedge fclk) #1
        if (rst_n && settled && $realtime - 1 - last_rise != period_now() / 2)
            fail($sformatf("fclk high for %0.0f ns while settled", $realtime - 1 - last_rise));

    // ------------------------------------------------------------------------
    // Settle fall after a range_hi edge
    // ------------------------------------------------------------------------

    logic level;
    real  edge_at;

    always @(range_hi) if (settled) begin
        level   = range_hi;
        edge_at = $realtime;
        #(3 * CLK_NS + 0.5);
        if (range_hi == level && rst_n && settled_rose < edge_at && settled)
            fail("settled still high three clk periods after a range_hi edge");
    end

    always @(negedge settled) #0.5
        if (rst_n && last_clear != $realtime - 0.5) fail("settled fell with no change pending");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Changes are placed between clk edges, so the port model and the
    // synchroniser sample the same level.
    task automatic move(input logic level, input real after_ns);
        #(after_ns);
        if ((int'($realtime) % 250) < 20) #37;
        range_hi = level;
    endtask

    task automatic wait_settled(input string name);
        automatic real limit = $realtime + 40 * CLK_NS + (SETTLE + 2) * 10 * CLK_NS;
        while (!(settled && reset_sync && range_sync == range_hi && quarter_b == range_hi)
               && $realtime < limit) #(CLK_NS);
        if (!settled) fail({name, ": settled never rose"});
        else if (quarter_b != range_hi) fail({name, ": settled with the wrong range"});
        else $display("case %s: settled at %0.1f us", name, $realtime / 1000.0);
    endtask

    int seed = SEED;

    initial begin

        // reset
        #1130 rst_n = 1;
        wait_settled("reset low range");

        // both directions
        move(1, 3000); wait_settled("up");
        move(0, 3000); wait_settled("down");

        // second change before settled rose
        move(1, 3000); #100_000 move(0, 0); wait_settled("second change, high range counting");
        move(1, 3000); #300_000 move(0, 0); #50_000 move(1, 0); wait_settled("two changes while counting");

        // change undone within one and two clk periods
        move(0, 3000); range_hi = 1; #(0.8 * CLK_NS) range_hi = 0; wait_settled("undone in 0.8 clk");
        move(1, 3000); #(1.6 * CLK_NS) range_hi = 0; wait_settled("undone in 1.6 clk");
        move(1, 3000); wait_settled("up again");
        move(0, 3000); #(0.8 * CLK_NS) range_hi = 1; wait_settled("undone in 0.8 clk, high");
        move(0, 3000); #(1.6 * CLK_NS) range_hi = 1; wait_settled("undone in 1.6 clk, high");

        // change while the switch is in progress
        for (int delay = 1; delay <= 25; delay += 2) begin
            move(0, 3000); move(1, delay * CLK_NS);
            wait_settled($sformatf("down then up after %0d clk", delay));
            move(0, 3000); wait_settled("down");
            move(1, 3000); move(0, delay * CLK_NS);
            wait_settled($sformatf("up then down after %0d clk", delay));
            move(1, 3000); wait_settled("up");
        end

        // change during reset
        move(0, 3000); #20_000 rst_n = 0; #777 range_hi = 1; #1500 range_hi = 0;
        #2000 range_hi = 1; #1111 rst_n = 1;
        wait_settled("change during reset");
        #12_345 rst_n = 0; #3000 range_hi = 0; #1130 rst_n = 1;
        wait_settled("reset in the high range");

        // seeded random changes
        for (int n = 0; n < RANDOM_CHANGES; n++) begin
            move(!range_hi, 100 + $urandom(seed) % 40_000);
            seed = seed + 1;
            if ($urandom(seed) % 4 == 0) wait_settled($sformatf("random %0d", n));
        end
        wait_settled("random end");

        $display("shortest fclk pulse %0.1f ns, longest switch %0.1f us",
                 shortest, switch_longest / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
