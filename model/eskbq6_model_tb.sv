// ============================================================================
// eskbq6_model_tb.sv   Tone gain, output offset and record of the model
// ============================================================================

`timescale 1ns/1ps

module eskbq6_model_tb;

    real   fclk_hz;
    real   tone_hz;
    real   amplitude;
    real   release_ns;
    int    skip_cycles;
    int    window_cycles;
    int    record_cycles;
    string record_file;
    bit    recording;

    real in = 0.0;
    real out;
    reg  fclk = 1'b0;

    eskbq6_model dut (.in(in), .fclk(fclk), .out(out));

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PI     = 3.141592653589793;
    localparam int  POINTS = 40;

    real step;

    initial begin
        if (!$value$plusargs("fclk_hz=%f", fclk_hz) || fclk_hz <= 0)
            $fatal(1, "eskbq6_model_tb: give +fclk_hz=");
        if (!$value$plusargs("tone_hz=%f", tone_hz) || tone_hz <= 0)
            $fatal(1, "eskbq6_model_tb: give +tone_hz=");
        if (!$value$plusargs("amplitude_v=%f", amplitude) || amplitude <= 0)
            $fatal(1, "eskbq6_model_tb: give +amplitude_v=");
        step = 1e9 / (fclk_hz * POINTS);

        recording = $value$plusargs("record_file=%s", record_file);
        if (recording) begin
            if (!$value$plusargs("record_cycles=%d", record_cycles) || record_cycles <= 0)
                $fatal(1, "eskbq6_model_tb: give +record_cycles= with +record_file=");
            if (!$value$plusargs("release_ns=%f", release_ns) || release_ns < 0)
                $fatal(1, "eskbq6_model_tb: give +release_ns= with +record_file=");
            // The release is moved onto the sample grid, so that no sample
            // races a clock edge.
            release_ns = $rtoi(release_ns / step + 0.5) * step;
        end else begin
            release_ns = 0.5e9 / fclk_hz;
            if (!$value$plusargs("skip_cycles=%d", skip_cycles))
                skip_cycles = 800;
            if (!$value$plusargs("window_cycles=%d", window_cycles))
                window_cycles = 400;
            if (tone_hz * window_cycles / fclk_hz != $rtoi(tone_hz * window_cycles / fclk_hz + 0.5))
                $fatal(1, "eskbq6_model_tb: the window must hold whole tone periods");
        end
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // The clock stays low, and the integrators at zero, until the release,
    // which is the first rising edge.

    real half_period;

    initial begin
        #0;
        half_period = 0.5e9 / fclk_hz;
        #(release_ns);
        forever begin
            fclk = 1'b1;
            #(half_period);
            fclk = 1'b0;
            #(half_period);
        end
    end

    // ------------------------------------------------------------------------
    // Tone, record and single-bin DFT
    // ------------------------------------------------------------------------
    // The input moves and the output is read on a grid of 40 points a clock
    // period, placed half a point away from the clock edges so that a sample
    // never races an edge. The record is written from t = 0 over whole
    // periods. The DFT window holds whole tone periods, so its bin and mean
    // are exact after the start-up modes have decayed.

    real now;
    real angle;
    real in_re = 0.0, in_im = 0.0;
    real out_re = 0.0, out_im = 0.0;
    real out_sum = 0.0;
    int  samples = 0;
    int  file;

    initial begin
        #0;
        #(step / 2);

        if (recording) begin
            file = $fopen(record_file, "w");
            if (file == 0)
                $fatal(1, "eskbq6_model_tb: cannot write record '%s'", record_file);
            $fdisplay(file, "time in out");
            for (int k = 0; k <= POINTS * record_cycles; k++) begin
                now = $realtime * 1e-9;
                in = amplitude * $sin(2.0 * PI * tone_hz * now);
                $fdisplay(file, "%.12e %.12e %.12e", now, in, out);
                #(step);
            end
            $fclose(file);
            $display("record_points = %0d", POINTS * record_cycles + 1);
            $finish;
        end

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
