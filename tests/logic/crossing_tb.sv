`timescale 1ps / 1fs

// bq_edge_counter's crossing flag with the divider clock a little off the reference. Prints the reference
// cycles that flagged a crossing.
module crossing_tb;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b1;
    logic [12:0] edges;
    logic crossing;

    real div_ps = 8040.0;

    bq_edge_counter #(.WIDTH(13)) dut (
        .div_clk  (clk_div),
        .div_rst_n(rst_n),
        .ref_clk  (clk_ref),
        .ref_rst_n(rst_n),
        .edges    (edges),
        .crossing (crossing)
    );

    initial begin
        void'($value$plusargs("div_ps=%f", div_ps));
        #1300;
        forever #(div_ps / 2) clk_div = ~clk_div;
    end

    always #4000 clk_ref = ~clk_ref;

    initial begin
        #1 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        for (int cycle = 0; cycle < 2000; cycle++) begin
            @(posedge clk_ref);
            #1;
            if (crossing)
                $display("crossing %0d", cycle);
        end
        $display("done");
        $finish;
    end

endmodule
