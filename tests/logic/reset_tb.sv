`timescale 1ps / 1fs

// Reset test of bq_ctrl: every input but the clocks and reset is unknown during reset, and no flip-flop
// starts known. After the release the bus goes idle and the monitor's decisions stay unknown. Counts the
// output bits seen unknown or floating from the second reference edge of reset to 200 cycles after its
// release.
module reset_tb;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  addr = 'x;
    logic [15:0] wdata = 'x;
    logic        we = 1'bx;
    logic [3:0]  dec = 'x;

    logic [15:0] rdata;
    logic        bias_en, preset, pair2_on, swap, ready, lock, cal_fail;
    logic [2:0]  band;
    logic [3:0]  icp;
    logic [1:0]  pt;
    logic [4:0]  ratio, trim_i, trim_q, trim_i2, trim_q2, tap;

    bq_ctrl dut (.*);

    always #4000 clk_ref = ~clk_ref;
    always #3850 clk_div = ~clk_div;

    // Output bits ever seen unknown
    localparam int BITS = 16 + 1 + 3 + 4 + 1 + 2 + 5 + 4 * 5 + 1 + 5 + 1 + 3;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    bit              watching = 0;

    assign outputs = {rdata, bias_en, band, icp, preset, pt, ratio, trim_i, trim_q, trim_i2, trim_q2, pair2_on, tap,
                      swap, ready, lock, cal_fail};

    always @(negedge clk_ref)
        if (watching)
            for (int i = 0; i < BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;

    initial begin
        // A reset held from time zero gives no edge, so it is asserted a moment later.
        #1 rst_n = 1'b0;
        @(posedge clk_ref);
        @(posedge clk_ref);
        watching = 1;
        repeat (20) @(posedge clk_ref);
        #1500 rst_n = 1'b1;

        // An unknown write enable would pass as no write and an unknown address would read the default
        // word, so the bus is driven to a known idle and rdata is judged at a real address.
        @(negedge clk_ref);
        we = 1'b0;
        addr = 4'h3;
        wdata = 16'h0;
        repeat (200) @(posedge clk_ref);
        @(negedge clk_ref);
        $display("outputs %b", outputs);
        $display("unknown %b", unknown);
        $display("reset_unknowns %0d", $countones(unknown));
        $display("done");
        $finish;
    end

endmodule
