// ============================================================================
// range_ctrl_reset_tb.sv   Unknown outputs of range_ctrl after reset
// ============================================================================

`timescale 1ns / 1ps

module range_ctrl_reset_tb;

    logic clk = 0, rst_n = 1'bx, range_hi = 0;
    logic fclk, quarter_b, clear_n, settled;
    logic [3:0] unknown = '0;
    logic       checking = 0;

    range_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------

    always @(fclk, quarter_b, clear_n, settled, posedge clk, negedge clk)
        if (checking) #0.001
            unknown = unknown | {$isunknown(fclk), $isunknown(quarter_b), $isunknown(clear_n),
                                 $isunknown(settled)};

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // rst_n falls with clk stopped first, because the outputs must be known
    // from the asynchronous clear alone.

    initial begin
        #10 rst_n = 0;
        #10 checking = 1;
        #100;
        repeat (20) #250 clk = !clk;
        #130 rst_n = 1;
        repeat (6000) #250 clk = !clk;
        range_hi = 1;
        repeat (6000) #250 clk = !clk;
        #20 rst_n = 0;
        repeat (20) #250 clk = !clk;
        #130 rst_n = 1;
        repeat (6000) #250 clk = !clk;
        $display("outputs unknown: %b (fclk quarter_b clear_n settled)", unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
