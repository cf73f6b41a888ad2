// ============================================================================
// eskbq6_model_tb.sv   Tone gain and output offset of the model
// ============================================================================

`timescale 1ns/1ps

module eskbq6_model_tb;

    real fclk_hz;
    real tone_hz;
    real amplitude;
    int  skip_cycles;
    int  window_cycles;

    real in = 0.0;
    real out;
    reg  fclk = 1'b0;

    eskbq6_model dut (.in(in), .fclk(fclk), .out(out));

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("fclk_hz=%f", fclk_hz) || fclk_hz <= 0)
            $fatal(1, "eskbq6_model_tb: give +fclk_hz=");
        if (!$value$plusargs("tone_hz=%f", tone_hz) || tone_hz <= 0)
            $fatal(1, "eskbq6_model_tb: give +tone_hz=");
        if (!$value$plusargs("amplitude_v=%f", amplitude))
            amplitude = 0.15;
        if (!$value$plusargs("skip_cycles=%d", skip_cycles))
            skip_cycles = 800;
        if (!$value$plusargs("window_cycles=%d", window_cycles))
            window_cycles = 400;
        if (tone_hz * window_cycles / fclk_hz != $rtoi(tone_hz * window_cycles / fclk_hz + 0.5))
            $fatal(1, "eskbq6_model_tb: the window must hold whole tone periods");
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    real half_period;

    initial begin
        #0;
        half_period = 0.5e9 / fclk_hz;
        forever begin
            #(half_period) fclk = ~fclk;
        end
    end

    // ------------------------------------------------------------------------
    // Tone and single-bin DFT
    // ------------------------------------------------------------------------
    // The input moves and the output is read on a grid of 40 points a clock
    // period, placed half a point away from the clock edges so that a sample
    // never races an edge. The window holds whole tone periods, so the DFT
    // bin and the mean are exact after the start-up modes have decayed.

    localparam real PI     = 3.141592653589793;
    localparam int  POINTS = 40;

    real step;
    real now;
    real angle;
    real in_re = 0.0, in_im = 0.0;
    real out_re = 0.0, out_im = 0.0;
    real out_sum = 0.0;
    int  samples = 0;

    initial begin
        #0;
        step = 1e9 / (fclk_hz * POINTS);
        #(step / 2);
        for (int k = 0; k < POINTS * (skip_cycles + window_cycles); k++) begin
            now = $realtime * 1e-9;
            angle = 2.0 * PI * tone_hz * now;
            in = amplitude * $sin(angle);
            if (k >= POINTS * skip_cycles) begin
                in_re += in * $cos(angle);
                in_im -= in * $sin(angle);
                out_re += out * $cos(angle);
                out_im -= out * $sin(angle);
                out_sum += out;
                samples++;
            end
            #(step);
        end

        $display("gain_db = %.6f",
                 10.0 * $log10((out_re * out_re + out_im * out_im) / (in_re * in_re + in_im * in_im)));
        $display("offset_mv = %.6f", out_sum / samples * 1e3);
        $finish;
    end

endmodule
