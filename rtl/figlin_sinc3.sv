// ---------------------------------------------------------------------------
// figlin_sinc3.sv : sinc3 decimator by 128 for the Figlin bitstream
// ---------------------------------------------------------------------------
module figlin_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        bs,
    output logic [21:0] word,
    output logic        valid
);

    localparam int SETTLE_CLOCKS = 26;
    localparam int RATIO         = 128;

    // The integrators wrap. A sinc3 by 128 of a 0/1 stream lies in
    // [0, 2^21], so 22 bits hold every output exactly after the combs.
    localparam logic [21:0] MIDSCALE = 22'h10_0000;

    // Settling and phase counters
    logic [4:0] settle;
    logic [6:0] phase;
    logic [1:0] words;
    logic       running;

    assign running = (settle == SETTLE_CLOCKS[4:0]);

    // Integrators and combs
    logic [21:0] integ1, integ2, integ3;
    logic [21:0] delay1, delay2, delay3;
    logic [21:0] sum1, sum2, sum3;
    logic [21:0] comb1, comb2, comb3;

    assign sum1  = integ1 + {21'd0, bs};
    assign sum2  = integ2 + sum1;
    assign sum3  = integ3 + sum2;
    assign comb1 = sum3  - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle <= '0;
            phase  <= '0;
            words  <= '0;
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else if (pd) begin
            settle <= '0;
            phase  <= '0;
            words  <= '0;
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else if (!running) begin
            settle <= settle + 5'd1;
            valid  <= 1'b0;
        end else begin
            integ1 <= sum1;
            integ2 <= sum2;
            integ3 <= sum3;
            phase  <= phase + 7'd1;
            valid  <= 1'b0;

            // Output word on every 128th sample, valid from the third
            if (phase == 7'(RATIO - 1)) begin
                delay1 <= sum3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= comb3 - MIDSCALE;
                if (words != 2'd3)
                    words <= words + 2'd1;
                valid  <= (words >= 2'd2);
            end
        end
    end

endmodule
