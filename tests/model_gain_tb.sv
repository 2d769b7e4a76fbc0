`timescale 1ns / 1ps

// bq_gain on synthetic MMD edges: +mid, +low and +high are the counts of a 4096-cycle window at each tap
module model_gain_tb;

    localparam int LENGTH = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [12:0] edges = '0;
    logic [4:0]  ratio_int = 5'd14;
    logic [15:0] ratio_frac = 16'd26214;
    logic [1:0]  pt;
    logic [3:0]  icp;
    logic        done, fail;

    bq_gain #(.LENGTH(LENGTH)) dut (.*);

    always #4 clk = ~clk;

    int mid = LENGTH, low = LENGTH, high = LENGTH;
    int accumulator = 0;

    // Each window counts exactly its rate, since the accumulator starts every window at zero
    always @(posedge clk) begin
        int rate;
        rate = pt == 2'b01 ? low : pt == 2'b10 ? high : mid;
        accumulator = accumulator + rate;
        edges <= edges + 13'(accumulator / LENGTH);
        accumulator = accumulator % LENGTH;
    end

    always @(posedge clk)
        if (dut.meter.state == 2'd1)
            accumulator = 0;

    initial begin
        if (!$value$plusargs("mid=%d", mid) || !$value$plusargs("low=%d", low) || !$value$plusargs("high=%d", high))
            $fatal(1, "model_gain_tb: give +mid=, +low= and +high=");
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        #1 $display("icp %0d fail %b spread %0d bend %0d offset %0d slope %0d", icp, fail, dut.spread, dut.bend,
                    dut.offset, dut.slope);
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "model_gain_tb: no done");
    end

endmodule
