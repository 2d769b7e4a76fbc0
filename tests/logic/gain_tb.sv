`timescale 1ns / 1ps

// bq_gain on a synthetic MMD edge count of +low=N counts a window at the lower tap, +high=N at the upper
// one and 2048 at the mid tap, at the ratio +ratio_int=I +ratio_frac=F. Prints the code it picks.
module gain_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [12:0] edges = '0;
    logic [4:0]  ratio_int = 5'd14;
    logic [15:0] ratio_frac = 16'd26214;
    logic [1:0]  pt;
    logic [3:0]  icp;
    logic        done, fail;

    bq_gain dut (.*);

    always #4 clk = ~clk;

    // Counts a window as a fraction accumulated every cycle
    int low = 2048, high = 2048, integer_word = 14, fraction = 26214;
    int accumulator = 0;

    always @(posedge clk) begin
        int rate;
        rate = pt == 2'b01 ? low : pt == 2'b10 ? high : 2048;
        accumulator = accumulator + rate;
        edges <= edges + 13'(accumulator / 2048);
        accumulator = accumulator % 2048;
    end

    initial begin
        void'($value$plusargs("low=%d", low));
        void'($value$plusargs("high=%d", high));
        void'($value$plusargs("ratio_int=%d", integer_word));
        void'($value$plusargs("ratio_frac=%d", fraction));
        ratio_int = 5'(integer_word);
        ratio_frac = 16'(fraction);
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        #1 $display("icp %0d fail %b", icp, fail);
        $display("done");
        $finish;
    end

    initial begin
        #1_000_000;
        $display("timeout");
        $finish;
    end

endmodule
