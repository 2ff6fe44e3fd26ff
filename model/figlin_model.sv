// ---------------------------------------------------------------------------
// figlin_model.sv : real-number model of the Figlin modulator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module figlin_model (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    output logic bs
);

    // Sub-steps of each clock period. 3906.25 ns / 50 is exact on the
    // 1 ps grid, so the steps never drift against the clock.
    localparam int  STEPS           = 50;
    localparam real CLOCK_PERIOD_NS = 3906.25;

    // Flicker noise bank: one first-order process every half decade
    localparam int  FLICKER_POLES   = 14;
    localparam real FLICKER_LOWEST  = 0.01;
    localparam real FLICKER_RATIO   = 3.16227766;
    localparam real PI              = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Parameters from block simulations
    // ------------------------------------------------------------------------
    real gm1, g2, g3, offset, idac1, idac0, c1, g1o;
    real gm2, g2o, rz, c2;
    real noise_white, noise_flicker, noise_alpha;
    real cmp_offset, dac_on_delay, dac_off_delay, wake_settle;
    int  noise_on;
    int  seed;

    // ------------------------------------------------------------------------
    // Loop state, in differential volts and amperes
    // ------------------------------------------------------------------------
    real v1, vc2, v2;
    real idac;
    real noise;
    real wake;
    real release_time;
    real clock_high = CLOCK_PERIOD_NS / 2.0;
    real last_rise  = -1.0;
    logic decision;
    real flicker [FLICKER_POLES];
    real flicker_pole [FLICKER_POLES];
    real flicker_sigma [FLICKER_POLES];

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Icarus has no string getc, so comment lines are told by substr.
    function automatic real lookup(input int file, input string key);
        string line, name;
        real value;
        int found;
        found = 0;
        void'($rewind(file));
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s = %f", name, value) == 2 && name == key) begin
                lookup = value;
                found = 1;
            end
        end
        if (!found) $fatal(1, "figlin_model: parameter %s missing from the parameter file", key);
    endfunction

    initial begin : load
        string path;
        int file;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "figlin_model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "figlin_model: cannot open %s", path);
        gm1           = lookup(file, "gm1_s");
        g2            = lookup(file, "g2_a_v2");
        g3            = lookup(file, "g3_a_v3");
        offset        = lookup(file, "int1_offset_v");
        idac1         = lookup(file, "idac1_a");
        idac0         = lookup(file, "idac0_a");
        c1            = lookup(file, "c1_f");
        g1o           = lookup(file, "g1o_s");
        gm2           = lookup(file, "gm2_s");
        g2o           = lookup(file, "g2o_s");
        rz            = lookup(file, "rz_ohm");
        c2            = lookup(file, "c2_f");
        noise_white   = lookup(file, "noise_white_v2hz");
        noise_flicker = lookup(file, "noise_flicker_v2");
        noise_alpha   = lookup(file, "noise_alpha");
        cmp_offset    = lookup(file, "cmp_offset_v");
        dac_on_delay  = lookup(file, "dac_on_delay_s");
        dac_off_delay = lookup(file, "dac_off_delay_s");
        wake_settle   = lookup(file, "wake_settle_s");
        $fclose(file);
        if (c1 <= 0.0 || c2 <= 0.0 || rz < 0.0 || wake_settle <= 0.0)
            $fatal(1, "figlin_model: capacitances and wake-up time must be positive");
        if (dac_on_delay <= 0.0 || dac_on_delay >= CLOCK_PERIOD_NS * 0.25e-9)
            $fatal(1, "figlin_model: DAC turn-on delay %g s lies outside a quarter period", dac_on_delay);
        if (dac_off_delay <= 0.0 || dac_off_delay >= CLOCK_PERIOD_NS * 0.25e-9)
            $fatal(1, "figlin_model: DAC turn-off delay %g s lies outside a quarter period", dac_off_delay);
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
    end

    // ------------------------------------------------------------------------
    // Input-referred noise, white plus flicker/f^alpha
    // ------------------------------------------------------------------------
    // Each pole k adds a Lorentzian of variance s_k^2. With poles spaced by
    // r and s_k^2 = K ln(r) cos(pi (1 - alpha) / 2) f_k^(1 - alpha), the bank
    // sums to K / f^alpha between its end poles. The noise is drawn once a
    // clock period, which is white far beyond the 1 kHz band.
    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic start_noise();
        real period, pole, variance;
        period = CLOCK_PERIOD_NS * 1e-9;
        pole = FLICKER_LOWEST;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            variance = noise_flicker * $ln(FLICKER_RATIO) * $cos(PI * (1.0 - noise_alpha) / 2.0) * $pow(pole, 1.0 - noise_alpha);
            flicker_pole[k]  = $exp(-2.0 * PI * pole * period);
            flicker_sigma[k] = $sqrt(variance);
            flicker[k]       = flicker_sigma[k] * gaussian();
            pole = pole * FLICKER_RATIO;
        end
    endtask

    task automatic draw_noise();
        real period;
        period = CLOCK_PERIOD_NS * 1e-9;
        noise = $sqrt(noise_white / (2.0 * period)) * gaussian();
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker[k] = flicker_pole[k] * flicker[k]
                       + flicker_sigma[k] * $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]) * gaussian();
            noise = noise + flicker[k];
        end
        if (noise_on == 0) noise = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Loop equations over one step of h seconds
    // ------------------------------------------------------------------------
    // int1:  C1 dv1/dt = wake (Gm1 (vin + Vos + vn) + g2 vin^2 + g3 vin^3 + Idac) - G1 v1
    // int2:  C2 (1 + Rz G2) dvc2/dt = wake Gm2 v1 - G2 vc2
    //        v2 = (vc2 + Rz wake Gm2 v1) / (1 + Rz G2)
    // int1 moves almost linearly within a step, so int2 takes its mean.
    task automatic advance(input real h);
        real drive, v1_before;
        drive = wake * (gm1 * (vin + offset + noise) + g2 * vin * vin + g3 * vin * vin * vin + idac);
        v1_before = v1;
        v1  = v1 + h * (drive - g1o * v1) / c1;
        vc2 = vc2 + h * (wake * gm2 * 0.5 * (v1_before + v1) - g2o * vc2) / (c2 * (1.0 + rz * g2o));
        v2  = (vc2 + rz * wake * gm2 * v1) / (1.0 + rz * g2o);
    endtask

    // Bias start-up after release, within 5% at wake_settle
    task automatic update_wake();
        real since;
        since = $realtime * 1e-9 - release_time;
        wake = (since <= 0.0) ? 0.0 : 1.0 - $exp(-3.0 * since / wake_settle);
    endtask

    task automatic power_down();
        v1 = 0.0;
        vc2 = 0.0;
        v2 = 0.0;
        idac = 0.0;
        wake = 0.0;
        bs = 1'b0;
        release_time = 1.0e9;
    endtask

    // ------------------------------------------------------------------------
    // Clocked loop
    // ------------------------------------------------------------------------
    // The comparator decides on the rising edge. The return-to-zero DAC
    // drives the new bit's active level from the falling edge plus
    // dac_on_delay to the next rising edge plus dac_off_delay, and nothing
    // otherwise. BS takes the bit with the DAC. Each DAC edge splits its
    // sub-step exactly.
    real mark;

    // Integrate up to `target`, and wait there unless `hold` is clear
    task automatic span(input real target, input bit hold);
        if (target > mark) advance((target - mark) * 1e-9);
        mark = target;
        if (hold && target > $realtime) #(target - $realtime);
    endtask

    initial begin : loop
        real step, period, last_edge, now, step_end, on_at, off_at;
        bit on_pending, off_pending;
        int k;
        #0;
        start_noise();
        power_down();
        period = CLOCK_PERIOD_NS;
        last_edge = -1.0;
        forever begin
            @(posedge clk);
            now = $realtime;
            if (last_edge >= 0.0) period = now - last_edge;
            last_edge = now;
            mark = now;

            if (pd) begin
                power_down();
            end else begin
                if (release_time > 1.0e8) release_time = now * 1e-9;
                decision = (v2 - cmp_offset > 0.0);
                draw_noise();
                off_at = now + dac_off_delay * 1e9;
                on_at = now + clock_high + dac_on_delay * 1e9;
                off_pending = 1'b1;
                on_pending = 1'b1;
                step = period / STEPS;

                // the last sub-step is integrated at once, so that the loop
                // is back at the next edge in time to read v2
                for (k = 0; k < STEPS; k++) begin
                    update_wake();
                    step_end = now + step;
                    if (off_pending && off_at <= step_end) begin
                        span(off_at, 1'b1);
                        idac = 0.0;
                        off_pending = 1'b0;
                    end
                    if (on_pending && on_at <= step_end && !pd) begin
                        span(on_at, 1'b1);
                        on_pending = 1'b0;
                        if (!pd) begin
                            bs = decision;
                            idac = decision ? idac1 : idac0;
                        end
                    end
                    if (pd) break;
                    span(step_end, k < STEPS - 1);
                    now = step_end;
                    if (pd) break;
                end
            end
        end
    end

    // Clock high time, for the DAC turn-on of the next period
    always @(posedge clk) last_rise = $realtime;

    always @(negedge clk) begin
        if (last_rise >= 0.0) clock_high = $realtime - last_rise;
    end

    // Power-down forces BS low at once and holds the loop empty
    always @(posedge pd) power_down();

    // Bias start-up counts from release, a quarter period before the first edge
    always @(negedge pd) begin
        release_time = $realtime * 1e-9;
    end

endmodule
