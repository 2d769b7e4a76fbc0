`timescale 1ns / 1ps

// bq_lock on a synthetic MMD edge count: each window counts 1024 plus the deviation given for it in
// +deviations=a,b,c,... Prints the detector's outputs after every window.
module lock_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic [12:0] edges = '0;
    logic        lock, lost, timeout;

    bq_lock dut (.*);

    always #4 clk = ~clk;

    int    deviations[$];
    int    window = 0;
    int    phase = 0;
    string text;

    initial begin
        int position, value, count;
        if (!$value$plusargs("deviations=%s", text))
            $fatal(1, "no +deviations given");
        position = 0;
        while (position < text.len()) begin
            count = $sscanf(text.substr(position, text.len() - 1), "%d", value);
            if (count != 1)
                $fatal(1, "garbled deviations %s", text);
            deviations.push_back(value);
            while (position < text.len() && text[position] != ",")
                position++;
            position++;
        end
    end

    // One edge a cycle, and the window's deviation in the middle of it
    always @(posedge clk)
        if (enable) begin
            if ((dut.started && dut.window_end) || !dut.started)
                phase <= 0;
            else
                phase <= phase + 1;
            edges <= edges + 1'b1 + ((phase == 512 && window < deviations.size()) ? 13'(deviations[window]) : 13'd0);
        end

    always @(posedge clk)
        if (dut.started && dut.window_end) begin
            #1 $display("window %0d lock %b lost %b timeout %b", window, lock, lost, timeout);
            window++;
            if (window == deviations.size()) begin
                $display("done");
                $finish;
            end
        end

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20 enable = 1'b1;
    end

endmodule
