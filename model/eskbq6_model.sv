// ============================================================================
// eskbq6_model.sv   Real-number model of the SC Butterworth filter
// ============================================================================

`timescale 1ns/1ps

module eskbq6_model (
    input  real in,
    input  wire fclk,
    input  wire quarter_b,
    output real out
);

    // ------------------------------------------------------------------------
    // Parameters, from the file named by +eskbq6_params=FILE
    // ------------------------------------------------------------------------
    // Voltages in V from vcm, capacitors in fF and charge in fC, so that a
    // charge over a capacitor is in volts. Index 0, 1 and 2 are biquads a, b
    // and c.
    //
    // With +eskbq6_params_high=FILE and +eskbq6_params_low=FILE in its place,
    // quarter_b picks the set at each fclk edge: the high range's with
    // quarter_b high. With a single file quarter_b is not read and may be
    // left unconnected.

    localparam int BIQUADS = 3;
    localparam int STEPS   = 20;          // post-filter steps a clock period
    localparam real PI     = 3.141592653589793;

    real c1 [BIQUADS];                    // input branch
    real c2 [BIQUADS];                    // coupling into integrator 2
    real c3 [BIQUADS];                    // loop feedback
    real c4 [BIQUADS];                    // damping of integrator 2
    real ca [BIQUADS];                    // integrating capacitor 1
    real cb [BIQUADS];                    // integrating capacitor 2
    real q1 [BIQUADS];                    // switch charge into sum1 a clock
    real q2 [BIQUADS];                    // switch charge into sum2 a clock
    real vos1 [BIQUADS];                  // offset of opamp 1 in place
    real vos2 [BIQUADS];                  // offset of opamp 2 in place

    real opamp_gain;                      // DC gain, V/V
    real opamp_gbw;                       // unity-gain frequency, rad/ns
    real phase_time;                      // time a transfer phase leaves, ns
    real post_w0;                         // post-filter pole frequency, rad/ns
    real post_q;
    real post_vos;                        // post-filter follower offset

    localparam int COUNT = 6 * BIQUADS + 4 * BIQUADS + 6;
    bit loaded [COUNT];

    function automatic int store(string name, real value);
        string suffix;

        for (int x = 0; x < BIQUADS; x++) begin
            suffix = x == 0 ? "_a" : x == 1 ? "_b" : "_c";
            if (name == {"c1_ff", suffix})   begin c1[x]   = value;        return 0  + x; end
            if (name == {"c2_ff", suffix})   begin c2[x]   = value;        return 3  + x; end
            if (name == {"c3_ff", suffix})   begin c3[x]   = value;        return 6  + x; end
            if (name == {"c4_ff", suffix})   begin c4[x]   = value;        return 9  + x; end
            if (name == {"ca_ff", suffix})   begin ca[x]   = value;        return 12 + x; end
            if (name == {"cb_ff", suffix})   begin cb[x]   = value;        return 15 + x; end
            if (name == {"q1_fc", suffix})   begin q1[x]   = value;        return 18 + x; end
            if (name == {"q2_fc", suffix})   begin q2[x]   = value;        return 21 + x; end
            if (name == {"vos1_mv", suffix}) begin vos1[x] = value * 1e-3; return 24 + x; end
            if (name == {"vos2_mv", suffix}) begin vos2[x] = value * 1e-3; return 27 + x; end
        end

        if (name == "opamp_gain_db") begin opamp_gain = 10.0 ** (value / 20.0);  return 30; end
        if (name == "opamp_gbw_mhz") begin opamp_gbw  = 2.0 * PI * value * 1e-3; return 31; end
        if (name == "phase_ns")      begin phase_time = value;                   return 32; end
        if (name == "post_f0_khz")   begin post_w0    = 2.0 * PI * value * 1e-6; return 33; end
        if (name == "post_q")        begin post_q     = value;                   return 34; end
        if (name == "post_vos_mv")   begin post_vos   = value * 1e-3;            return 35; end
        return -1;
    endfunction

    task automatic load(string path);
        int    file;
        int    fields;
        int    index;
        int    number;
        string line;
        string name;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "eskbq6_model: cannot open parameter file '%s'", path);
        for (int i = 0; i < COUNT; i++)
            loaded[i] = 0;

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "eskbq6_model: %s:%0d: expected 'name value', read '%s'", path, number, line);
            if (value != value || value > 1e300 || value < -1e300)
                $fatal(1, "eskbq6_model: %s:%0d: %s is not finite", path, number, name);
            index = store(name, value);
            if (index < 0)
                $fatal(1, "eskbq6_model: %s:%0d: unknown parameter %s", path, number, name);
            if (loaded[index])
                $fatal(1, "eskbq6_model: %s:%0d: %s given twice", path, number, name);
            loaded[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!loaded[i])
                $fatal(1, "eskbq6_model: %s: parameter %0d of %0d missing", path, i, COUNT);
        for (int x = 0; x < BIQUADS; x++)
            if (c1[x] <= 0 || c2[x] <= 0 || c3[x] <= 0 || c4[x] <= 0 || ca[x] <= 0 || cb[x] <= 0)
                $fatal(1, "eskbq6_model: %s: a capacitor of biquad %0d is not positive", path, x);
        if (opamp_gain <= 1 || opamp_gbw <= 0 || phase_time <= 0 || post_w0 <= 0 || post_q <= 0.5)
            $fatal(1, "eskbq6_model: %s: opamp, phase or post-filter parameter out of range", path);
    endtask

    // ------------------------------------------------------------------------
    // Parameter sets of the two ranges
    // ------------------------------------------------------------------------

    localparam int LOW = 0, HIGH = 1;

    real kept [2 * COUNT];
    bit  two_sets = 0;
    int  in_use = -1;

    task automatic keep(int set);
        for (int x = 0; x < BIQUADS; x++) begin
            kept[set * COUNT + 0  + x] = c1[x];
            kept[set * COUNT + 3  + x] = c2[x];
            kept[set * COUNT + 6  + x] = c3[x];
            kept[set * COUNT + 9  + x] = c4[x];
            kept[set * COUNT + 12 + x] = ca[x];
            kept[set * COUNT + 15 + x] = cb[x];
            kept[set * COUNT + 18 + x] = q1[x];
            kept[set * COUNT + 21 + x] = q2[x];
            kept[set * COUNT + 24 + x] = vos1[x];
            kept[set * COUNT + 27 + x] = vos2[x];
        end
        kept[set * COUNT + 30] = opamp_gain;
        kept[set * COUNT + 31] = opamp_gbw;
        kept[set * COUNT + 32] = phase_time;
        kept[set * COUNT + 33] = post_w0;
        kept[set * COUNT + 34] = post_q;
        kept[set * COUNT + 35] = post_vos;
    endtask

    task automatic use_set(int set);
        for (int x = 0; x < BIQUADS; x++) begin
            c1[x]   = kept[set * COUNT + 0  + x];
            c2[x]   = kept[set * COUNT + 3  + x];
            c3[x]   = kept[set * COUNT + 6  + x];
            c4[x]   = kept[set * COUNT + 9  + x];
            ca[x]   = kept[set * COUNT + 12 + x];
            cb[x]   = kept[set * COUNT + 15 + x];
            q1[x]   = kept[set * COUNT + 18 + x];
            q2[x]   = kept[set * COUNT + 21 + x];
            vos1[x] = kept[set * COUNT + 24 + x];
            vos2[x] = kept[set * COUNT + 27 + x];
        end
        opamp_gain = kept[set * COUNT + 30];
        opamp_gbw  = kept[set * COUNT + 31];
        phase_time = kept[set * COUNT + 32];
        post_w0    = kept[set * COUNT + 33];
        post_q     = kept[set * COUNT + 34];
        post_vos   = kept[set * COUNT + 35];
        in_use = set;
    endtask

    // Called at each clock edge, before the edge's transfers
    task automatic follow_range;
        if (!two_sets)
            return;
        if (quarter_b !== 1'b0 && quarter_b !== 1'b1)
            $fatal(1, "eskbq6_model: quarter_b is %b with two parameter sets", quarter_b);
        if (in_use != (quarter_b ? HIGH : LOW))
            use_set(quarter_b ? HIGH : LOW);
    endtask

    string param_file, high_file, low_file;

    initial begin
        if ($value$plusargs("eskbq6_params_high=%s", high_file)
            && $value$plusargs("eskbq6_params_low=%s", low_file)) begin
            if ($value$plusargs("eskbq6_params=%s", param_file))
                $fatal(1, "eskbq6_model: give either one parameter file or both range files");
            load(low_file);
            keep(LOW);
            load(high_file);
            keep(HIGH);
            two_sets = 1;
        end else if ($value$plusargs("eskbq6_params=%s", param_file)) begin
            load(param_file);
        end else
            $fatal(1, "eskbq6_model: no parameter file, give +eskbq6_params=FILE %s",
                   "or +eskbq6_params_high=FILE and +eskbq6_params_low=FILE");
    end

    // ------------------------------------------------------------------------
    // Integrators
    // ------------------------------------------------------------------------
    // Integrator 1 transfers on p2 (fclk low) and integrator 2 on p1 (fclk
    // high). The state of each integrator is the charge on its integrating
    // capacitor's summing plate, qa = CA (sum1 - out1). The summing node sits
    // at vos - out/A, and a transfer settles towards its charge balance as
    // exp(-t/tau) with tau = 1 / (beta GBW).

    real qa [BIQUADS];
    real qb [BIQUADS];
    real out1 [BIQUADS];
    real out2 [BIQUADS];
    real held1 [BIQUADS];                 // out1 on C2 at the end of p2

    function automatic real settle(real start, real target, real beta, real time_ns);
        return target + (start - target) * $exp(-time_ns * beta * opamp_gbw);
    endfunction

    // Integrator 1, end of p2: C1 from the input and C3 from out2 join sum1.
    //   CA (s - o1) + C1 (s - vin) + C3 (s - o2) = qa + Q1,   s = vos1 - o1/A
    task automatic transfer_1(int x, real vin);
        real island;
        real charge;
        real target;

        island = ca[x] + c1[x] + c3[x];
        charge = qa[x] + q1[x] + c1[x] * vin + c3[x] * out2[x];
        target = (island * vos1[x] - charge) / (ca[x] + island / opamp_gain);
        out1[x] = settle(out1[x], target, ca[x] / island, phase_time);
        qa[x] = ca[x] * ((charge + ca[x] * out1[x]) / island - out1[x]);
        held1[x] = out1[x];
    endtask

    // Integrator 2, p1: C2 brings -C2 out1 and C4 joins CB across the opamp.
    //   (CB + C4)(s - o2) + C2 s = qb - C2 out1 + Q2,   s = vos2 - o2/A
    task automatic transfer_2(int x);
        real island;
        real charge;
        real target;

        island = cb[x] + c2[x] + c4[x];
        charge = qb[x] + q2[x] - c2[x] * held1[x];
        target = (island * vos2[x] - charge) / (cb[x] + c4[x] + island / opamp_gain);
        out2[x] = settle(out2[x], target, (cb[x] + c4[x]) / island, phase_time);
        qb[x] = cb[x] * ((charge + (cb[x] + c4[x]) * out2[x]) / island - out2[x]);
    endtask

    // Holding with the integrating capacitor alone in feedback, on p1 for
    // integrator 1 and on p2 for integrator 2.
    task automatic hold_1(int x);
        real target;

        target = (vos1[x] - qa[x] / ca[x]) / (1.0 + 1.0 / opamp_gain);
        out1[x] = settle(out1[x], target, 1.0, phase_time);
    endtask

    task automatic hold_2(int x);
        real target;

        target = (vos2[x] - qb[x] / cb[x]) / (1.0 + 1.0 / opamp_gain);
        out2[x] = settle(out2[x], target, 1.0, phase_time);
    endtask

    initial
        for (int x = 0; x < BIQUADS; x++) begin
            qa[x] = 0.0;
            qb[x] = 0.0;
            out1[x] = 0.0;
            out2[x] = 0.0;
            held1[x] = 0.0;
        end

    // ------------------------------------------------------------------------
    // Sallen-Key post-filter
    // ------------------------------------------------------------------------
    // Two poles at w0 and Q driven by out2 of biquad c, which is constant
    // between clock edges, so each step is the exact response over dt.

    real post_y = 0.0;
    real post_v = 0.0;
    real post_u = 0.0;
    real post_time = 0.0;

    task automatic advance_post(real now);
        real dt;
        real alpha;
        real wd;
        real decay;
        real e0;
        real v0;

        dt = now - post_time;
        if (dt <= 0.0)
            return;
        alpha = post_w0 / (2.0 * post_q);
        wd = post_w0 * $sqrt(1.0 - 1.0 / (4.0 * post_q * post_q));
        decay = $exp(-alpha * dt);
        e0 = post_y - post_u;
        v0 = post_v;
        post_y = post_u + decay * (e0 * $cos(wd * dt) + (v0 + alpha * e0) / wd * $sin(wd * dt));
        post_v = decay * (v0 * $cos(wd * dt) - (post_w0 * post_w0 * e0 + alpha * v0) / wd * $sin(wd * dt));
        post_time = now;
    endtask

    // ------------------------------------------------------------------------
    // Clock phases
    // ------------------------------------------------------------------------

    real last_rise = -1.0;
    real period = 0.0;

    always @(posedge fclk) begin
        follow_range();
        if (last_rise >= 0.0)
            period = $realtime - last_rise;
        last_rise = $realtime;

        // end of p2, every integrator 1 with the held outputs before p1
        transfer_1(0, in);
        transfer_1(1, out2[0]);
        transfer_1(2, out2[1]);

        // p1
        for (int x = 0; x < BIQUADS; x++)
            transfer_2(x);

        advance_post($realtime);
        post_u = out2[2];
    end

    always @(negedge fclk) begin
        follow_range();
        for (int x = 0; x < BIQUADS; x++) begin
            hold_1(x);
            hold_2(x);
        end
        advance_post($realtime);
        post_u = out2[2];
    end

    initial begin
        out = 0.0;
        wait (period > 0.0);
        forever begin
            #(period / STEPS);
            advance_post($realtime);
            out = post_y + post_vos;
        end
    end

endmodule
