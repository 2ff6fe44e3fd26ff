// ---------------------------------------------------------------------------
// figlin_sinc3_tb.sv : sinc3 decimator against a direct convolution
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module figlin_sinc3_tb;

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam realtime PERIOD      = 3906.25;
    localparam int      SETTLE      = 26;
    localparam int      RATIO       = 128;
    localparam int      TAPS        = 3 * RATIO - 2;
    localparam int      FULL_SCALE  = 1 << 20;
    localparam int      FIRST_VALID = 3;
    localparam real     VIN_FS      = 0.2;
    localparam real     PI          = 3.14159265358979;
    localparam int      MAX_KEPT    = 4096;
    localparam int      MAX_REPORTS = 20;
    localparam int      MAX_CLOCKS  = 20000;

    typedef enum int {MODEL, ONES, ZEROS} source_t;

    // -----------------------------------------------------------------------
    // Clock, stimulus and bitstream multiplexer
    // -----------------------------------------------------------------------
    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic        pd     = 1'b1;
    real         vin    = 0.0;
    source_t     source = MODEL;
    logic        model_bs;
    logic        bs;
    logic [21:0] word;
    logic        valid;

    real offset    = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    always @(clk)
        vin = offset + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

    assign bs = (source == ONES)  ? 1'b1 :
                (source == ZEROS) ? 1'b0 : model_bs;

    figlin_model u_model (
        .clk (clk),
        .pd  (pd),
        .vin (vin),
        .bs  (model_bs)
    );

    figlin_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    // -----------------------------------------------------------------------
    // Reference taps and tallies
    // -----------------------------------------------------------------------
    int h [0:TAPS-1];

    int failures       = 0;
    int words_checked  = 0;
    int positive_words = 0;
    int negative_words = 0;
    int reports        = 0;
    string phase_name  = "reset";
    logic  checking    = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (reports < MAX_REPORTS)
            $display("FAIL %0.3f us %s: %s", $realtime / 1000.0, phase_name, message);
        reports++;
    endtask

    initial begin : coefficients
        int pair [0:2*RATIO-2];
        int total;

        foreach (pair[k]) pair[k] = 0;
        foreach (h[k]) h[k] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                pair[a + b]++;
        for (int k = 0; k < 2 * RATIO - 1; k++)
            for (int c = 0; c < RATIO; c++)
                h[k + c] += pair[k];

        total = 0;
        foreach (h[k]) total += h[k];
        if (total != 2 * FULL_SCALE || h[0] != 1 || h[TAPS-1] != 1)
            fail($sformatf("sinc3 taps sum to %0d", total));
    end

    // -----------------------------------------------------------------------
    // Reference decimator
    // -----------------------------------------------------------------------
    // Samples are counted from release on. The word is a plain convolution
    // over the kept samples, with no integrator or comb.
    logic    kept        [1:MAX_KEPT];
    source_t kept_source [1:MAX_KEPT];
    int      discarded   = 0;
    int      kept_count  = 0;

    int   expected_word  = 0;
    logic expected_valid = 1'b0;
    logic word_due       = 1'b0;
    int   full_scale_due = 0;

    function automatic int reference_word(input int n);
        longint sum;
        sum = 0;
        for (int m = RATIO * n - TAPS + 1; m <= RATIO * n; m++)
            if (m >= 1 && kept[m] === 1'b1)
                sum += h[RATIO * n - m];
        return int'(sum) - FULL_SCALE;
    endfunction

    // +1 or -1 when every sample of word n came from the forced ones or zeros
    function automatic int forced_sign(input int n);
        int ones, zeros;
        ones  = 0;
        zeros = 0;
        if (RATIO * n - TAPS + 1 < 1)
            return 0;
        for (int m = RATIO * n - TAPS + 1; m <= RATIO * n; m++) begin
            if (kept_source[m] == ONES)  ones++;
            if (kept_source[m] == ZEROS) zeros++;
        end
        return (ones == TAPS) ? 1 : (zeros == TAPS) ? -1 : 0;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        word_due       = 1'b0;
        full_scale_due = 0;
        if (!rst_n || pd) begin
            discarded      = 0;
            kept_count     = 0;
            expected_word  = 0;
            expected_valid = 1'b0;
        end else if (discarded < SETTLE) begin
            discarded++;
            expected_valid = 1'b0;
        end else if (kept_count == MAX_KEPT) begin
            fail("release longer than the reference store");
        end else begin
            kept_count++;
            kept[kept_count]        = bs;
            kept_source[kept_count] = source;
            if (bs !== 1'b0 && bs !== 1'b1)
                fail($sformatf("bitstream unknown at kept sample %0d", kept_count));
            expected_valid = 1'b0;
            if (kept_count % RATIO == 0) begin
                expected_word  = reference_word(kept_count / RATIO);
                expected_valid = (kept_count / RATIO >= FIRST_VALID);
                word_due       = 1'b1;
                full_scale_due = forced_sign(kept_count / RATIO);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Comparison, half a period after each rising edge
    // -----------------------------------------------------------------------
    always @(negedge clk) if (checking) begin
        if (word !== expected_word[21:0])
            fail($sformatf("word %0d, expected %0d (kept sample %0d)",
                           $signed(word), expected_word, kept_count));
        if (valid !== expected_valid)
            fail($sformatf("valid %b, expected %b (kept sample %0d)",
                           valid, expected_valid, kept_count));

        if (word_due)
            words_checked++;

        if (full_scale_due == 1) begin
            positive_words++;
            if (word !== 22'(FULL_SCALE))
                fail($sformatf("all ones gave %0d", $signed(word)));
        end
        if (full_scale_due == -1) begin
            negative_words++;
            if (word !== 22'(-FULL_SCALE))
                fail($sformatf("all zeros gave %0d", $signed(word)));
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------
    // Every step starts and ends at a rising edge. Delays are fractions of
    // a period after that edge, kept clear of both edges.
    task automatic release_at(input string name, input real fraction);
        phase_name = name;
        #(fraction * PERIOD) pd = 1'b0;
    endtask

    task automatic power_down_at(input real fraction, input int clocks);
        #(fraction * PERIOD) pd = 1'b1;
        phase_name = "power-down";
        repeat (clocks) @(posedge clk);
    endtask

    task automatic wait_word(input int n);
        wait (kept_count == n * RATIO - 1);
        @(posedge clk);
    endtask

    // The multiplexer switches just after a falling edge, as the model does.
    task automatic drive_source(input source_t next);
        #(PERIOD / 2 + 10) source = next;
        @(posedge clk);
    endtask

    task automatic set_input(input real dc, input real peak, input real hertz);
        offset    = dc;
        amplitude = peak;
        frequency = hertz;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // A wait that never ends fails the run instead of hanging it.
    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        $fatal(1, "bench still running after %0d clocks", MAX_CLOCKS);
    end

    initial begin
        #100 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (3) @(posedge clk);
        #(0.4 * PERIOD) rst_n = 1'b1;
        repeat (40) @(posedge clk);

        // -12 dBFS sine at 250 Hz, power-down while valid is high
        set_input(0.0, VIN_FS * 10.0 ** (-12.0 / 20.0), 250.0);
        release_at("sine -12 dBFS", 0.30);
        wait_word(16);
        power_down_at(0.25, 40);

        // DC at +0.75 of full scale
        set_input(0.75 * VIN_FS, 0.0, 0.0);
        release_at("dc +0.75", 0.80);
        wait_word(8);
        power_down_at(0.70, 40);

        // DC at -0.75 of full scale, power-down between words
        set_input(-0.75 * VIN_FS, 0.0, 0.0);
        release_at("dc -0.75", 0.05);
        wait_word(8);
        repeat (37) @(posedge clk);
        power_down_at(0.45, 40);

        // Full scale of both signs, then the model at zero input
        set_input(0.0, 0.0, 0.0);
        drive_source(ONES);
        release_at("full scale", 0.55);
        wait_word(5);
        drive_source(ZEROS);
        wait_word(10);
        drive_source(MODEL);
        wait_word(14);
        power_down_at(0.95, 40);

        // Power-down before the first valid word
        set_input(0.0, 0.5 * VIN_FS, 1000.0);
        release_at("aborted release", 0.95);
        wait (kept_count == 300);
        power_down_at(0.60, 3);

        // Reset while running
        set_input(-0.3 * VIN_FS, 0.2 * VIN_FS, 700.0);
        release_at("reset while running", 0.15);
        wait_word(4);
        repeat (50) @(posedge clk);
        #(0.35 * PERIOD) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(0.65 * PERIOD) rst_n = 1'b1;
        wait_word(6);
        power_down_at(0.20, 10);

        checking = 1'b0;
        if (words_checked == 0)
            fail("no word was compared");
        if (positive_words == 0)
            fail("no all-ones word was checked");
        if (negative_words == 0)
            fail("no all-zeros word was checked");

        $display("words_checked = %0d", words_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
