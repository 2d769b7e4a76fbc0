`timescale 1ps / 1ps

// Behavioural MMD: one output edge every N rising edges of iclk, N registered on that output edge, the output
// high for HIGH edges (half of N when HIGH is 0)
module bq_div_behav #(
    parameter int DELAY       = 300,
    parameter int RATIO_START = 14,
    parameter int STAMP       = 0,
    parameter int HIGH        = 0,
    parameter int WORDS       = 0
) (
    input  logic       iclk,
    input  logic [4:0] ratio,
    output logic       div = 1'b0
);

    int         count = 0;
    logic [4:0] word = 5'(RATIO_START);
    logic       div_early = 1'b0;

    // Count and shape
    always @(posedge iclk) begin
        if (count >= word - 1) begin
            count     <= 0;
            div_early <= 1'b1;
        end else begin
            count <= count + 1;
            if (count + 1 >= (HIGH > 0 ? HIGH : word / 2))
                div_early <= 1'b0;
        end
    end

    // I-clock time stamps for the loop bench's period measure, every STAMP edges (none when 0)
    longint edges = 0;

    always @(posedge iclk) begin
        edges <= edges + 1;
        if (STAMP > 0 && edges % STAMP == 0)
            $display("iclk_stamp %0d %0.1f", edges, $realtime);
    end

    // Transport delay, so the output keeps every edge whatever DELAY is
    always @(div_early)
        div <= #(DELAY) div_early;

    // An X on iclk counts as an edge, as from an adc_bridge with in_low below in_high
    bit clock_warned = 1'b0;

    always @(iclk)
        if ($isunknown(iclk) && !clock_warned) begin
            $display("bq_div_behav error: iclk unknown at %0t ps", $time);
            clock_warned = 1'b1;
        end

    // Ratio word, printed with its edge when WORDS is set
    always @(posedge div) begin
        if (WORDS != 0)
            $display("div_word %0d %0d", $time, ratio);
        if ($isunknown(ratio))
            $display("bq_div_behav error: ratio word %b at %0t ps", ratio, $time);
        else if (ratio < 8)
            $display("bq_div_behav error: ratio %0d below 8 at %0t ps", ratio, $time);
        word <= ratio;
    end

endmodule
