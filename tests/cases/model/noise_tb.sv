// ---------------------------------------------------------------------------
// noise_tb.sv : the model's noise, one sample a clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module noise_tb;

    logic clk = 1'b0;
    logic bs;
    int   file, samples;
    string path;

    figlin_model dut (.clk(clk), .pd(1'b0), .vin(0.0), .bs(bs));

    always #1953.125 clk = ~clk;

    initial begin
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=N");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        file = $fopen(path, "w");
        repeat (samples) begin
            @(posedge clk);
            #1;
            $fwrite(file, "%.9e\n", dut.noise);
        end
        $fclose(file);
        $finish;
    end

endmodule
