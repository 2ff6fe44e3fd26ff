// ---------------------------------------------------------------------------
// figlin_sinc3_reset_tb.sv : unknown outputs of the sinc3 decimator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module figlin_sinc3_reset_tb;

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam realtime PERIOD      = 3906.25;
    localparam int      SETTLE      = 26;
    localparam int      RATIO       = 128;
    localparam realtime BS_DELAY    = 50;
    localparam realtime BS_HOLD     = 200;
    localparam int      MAX_REPORTS = 20;

    // -----------------------------------------------------------------------
    // Clock, controls and bitstream
    // -----------------------------------------------------------------------
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd    = 1'bx;
    logic        bs    = 1'bx;
    logic [21:0] word;
    logic        valid;

    always #(PERIOD / 2) clk = ~clk;

    figlin_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    // The bitstream is known only from just after a falling edge to just
    // after the next rising edge, and only while samples are kept. At all
    // other times it is X, so any use of an unsampled bit shows at the output.
    logic        sampling = 1'b0;
    logic [15:0] lfsr     = 16'hACE1;

    always @(negedge clk) begin
        #(BS_DELAY);
        bs   = sampling ? lfsr[0] : 1'bx;
        lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

    always @(posedge clk) begin
        #(BS_HOLD);
        bs = 1'bx;
    end

    // -----------------------------------------------------------------------
    // Output checks
    // -----------------------------------------------------------------------
    int    checks          = 0;
    int    unknown_outputs = 0;
    int    reports         = 0;
    logic  watching        = 1'b0;
    string step            = "start";

    task automatic check_outputs();
        logic [22:0] outputs;
        int          unknown;

        outputs = {valid, word};
        unknown = 0;
        for (int i = 0; i < 23; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;

        checks++;
        unknown_outputs += unknown;
        if (unknown != 0 && reports < MAX_REPORTS) begin
            $display("UNKNOWN %0.3f us %s: valid %b word %b", $realtime / 1000.0, step, valid, word);
            reports++;
        end
    endtask

    // 1 ns after each edge, and after each change of rst_n or pd
    always @(clk) if (watching) begin
        #1 check_outputs();
    end

    always @(rst_n or pd) if (watching) begin
        #1 check_outputs();
    end

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------
    // Every step starts and ends at a rising edge.
    task automatic release_at(input string name, input real fraction);
        step = name;
        #(fraction * PERIOD) pd = 1'b0;
        repeat (SETTLE) @(posedge clk);
        sampling = 1'b1;
    endtask

    task automatic power_down_at(input string name, input real fraction, input int clocks);
        step = name;
        #(fraction * PERIOD) pd = 1'b1;
        sampling = 1'b0;
        repeat (clocks) @(posedge clk);
    endtask

    task automatic run_words(input int words);
        repeat (words * RATIO) @(posedge clk);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        // Power-on reset with pd unknown, released with pd low
        #1000 rst_n = 1'b0;
        step = "reset asserted";
        #1 watching = 1'b1;
        check_outputs();
        repeat (3) @(posedge clk);
        #(0.25 * PERIOD) pd = 1'b0;
        @(posedge clk);
        step = "reset released";
        #(0.30 * PERIOD) rst_n = 1'b1;
        repeat (SETTLE) @(posedge clk);
        sampling = 1'b1;
        run_words(4);

        // Power-down just after a word, then a release
        power_down_at("power-down", 0.20, 20);
        release_at("release", 0.85);
        run_words(5);

        // Reset in power-down, released with pd high
        power_down_at("power-down", 0.55, 4);
        step = "reset in power-down";
        #(0.65 * PERIOD) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(0.40 * PERIOD) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        release_at("release after reset", 0.05);
        run_words(3);

        // Reset while running, released with pd low
        #(0.70 * PERIOD) rst_n = 1'b0;
        sampling = 1'b0;
        step = "reset while running";
        repeat (2) @(posedge clk);
        #(0.10 * PERIOD) rst_n = 1'b1;
        step = "released from reset";
        repeat (SETTLE) @(posedge clk);
        sampling = 1'b1;
        run_words(4);

        // Power-down cycle
        power_down_at("final power-down", 0.45, 10);
        watching = 1'b0;

        if (checks == 0) begin
            $display("no output was checked");
            unknown_outputs++;
        end
        $display("output_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
