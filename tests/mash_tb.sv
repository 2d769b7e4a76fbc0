`timescale 1ns / 1ps

// Prints the MASH ratio during reset and after every clock edge of one or more passes from reset
module mash_tb #(
    parameter int FRAC   = 0,
    parameter int NINT   = 14,
    parameter int DITHER = 1,
    parameter int ACC1   = 0,
    parameter int ACC2   = 0,
    parameter int SEED   = 23'h1d2b5f,
    parameter int CYCLES = 100,
    parameter int PASSES = 1
);

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] ratio;

    bq_mash11 #(
        .ACC1_RESET(16'(ACC1)),
        .ACC2_RESET(16'(ACC2)),
        .LFSR_SEED (23'(SEED))
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .frac     (16'(FRAC)),
        .nint     (5'(NINT)),
        .dither_en(DITHER != 0),
        .ratio    (ratio)
    );

    always #4 clk = ~clk;

    initial begin
        for (int pass = 0; pass < PASSES; pass++) begin
            // Reset held across three edges, asserted between edges
            #1 rst_n = 1'b0;
            #0.5 $display("reset %b", ratio);
            repeat (3) begin
                @(posedge clk);
                #1 $display("reset %b", ratio);
            end

            // Release between edges, then one word an edge
            @(negedge clk);
            rst_n = 1'b1;
            repeat (CYCLES) begin
                @(posedge clk);
                #1 $display("ratio %b", ratio);
            end
        end
        $display("done");
        $finish;
    end

endmodule

// Prints the I-clock count of every divider period with the MASH closing the ratio word
module mash_div_tb #(
    parameter int FRAC    = 26214,
    parameter int DITHER  = 1,
    parameter int ACC1    = 0,
    parameter int ACC2    = 0,
    parameter int PERIODS = 100
);

    logic       iclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       div;
    logic [4:0] ratio;
    int         count = 0;

    bq_mash11_div_cosim #(
        .FRAC  (FRAC),
        .DITHER(DITHER),
        .ACC1  (ACC1),
        .ACC2  (ACC2)
    ) logic_pair (
        .iclk (iclk),
        .word (ratio),
        .clk  (div),
        .rst_n(rst_n),
        .div  (div),
        .ratio(ratio)
    );

    // I clock near 1.8 GHz
    always #0.278 iclk = ~iclk;

    always @(posedge iclk)
        count++;

    // A divider that stops would hang the run, so we end it after 32 I periods a divider period.
    int total = 0;

    always @(posedge iclk)
        if (++total > 32 * (PERIODS + 2)) begin
            $display("stalled");
            $finish;
        end

    initial begin
        #3 rst_n = 1'b1;
        @(posedge div);
        repeat (PERIODS) begin
            count = 0;
            @(posedge div);
            $display("period %0d", count);
        end
        $display("done");
        $finish;
    end

endmodule
