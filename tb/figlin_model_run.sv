// ---------------------------------------------------------------------------
// figlin_model_run.sv : model records for the model bench
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module figlin_model_run;

    localparam real HALF_PERIOD_NS = 1953.125;

    logic  clk = 1'b0;
    logic  pd  = 1'b1;
    real   vin = 0.0;
    logic  bs;

    string mode, path;
    real   level, frequency, release_ns;
    int    edges, file;

    figlin_model dut (.clk(clk), .pd(pd), .vin(vin), .bs(bs));

    // Clock rises a quarter period after release, as in the transistor benches
    initial begin
        #(HALF_PERIOD_NS / 2.0);
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // Stimulus, on the model's own sub-step
    always #(78.125) begin
        if (mode == "sine")
            vin = level * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - release_ns) * 1e-9);
        else
            vin = level;
    end

    // One line per rising edge after release: edge time and the bit read
    // three quarters of a period later, as the transistor posts read it
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=sine|dc");
        if (mode != "sine" && mode != "dc") $fatal(1, "unknown mode %s", mode);
        if (!$value$plusargs("level=%f", level)) $fatal(1, "no +level=V");
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("edges=%d", edges)) $fatal(1, "no +edges=N");
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);

        release_ns = 4.0 * HALF_PERIOD_NS;
        #(release_ns) pd = 1'b0;
        repeat (edges) begin
            @(posedge clk);
            #(1.5 * HALF_PERIOD_NS);
            $fwrite(file, "%.9e %0d\n", ($realtime - 1.5 * HALF_PERIOD_NS) * 1e-9, bs);
        end
        $fclose(file);
        $finish;
    end

endmodule
