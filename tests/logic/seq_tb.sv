`timescale 1ns / 1ps

// bq_seq from the end of the gain trim to the release of the preset, with a crossing flagged +crossing=N
// cycles after the trim ends (0 for none). Prints the cycles from the trim's end to the release.
module seq_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic band_done = 1'b0;
    logic gain_done = 1'b0;
    logic crossing = 1'b0;
    logic bias_en, preset, band_start, gain_start, lock_enable, duty_start, ready, cal_fail;

    bq_seq #(.SETTLE(20), .ALIGN(300), .CLOSE(50)) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .ratio_changed(1'b0),
        .crossing     (crossing),
        .band_done    (band_done),
        .band_fail    (1'b0),
        .gain_done    (gain_done),
        .gain_fail    (1'b0),
        .lock         (1'b0),
        .lost         (1'b0),
        .timeout      (1'b0),
        .duty_done    (1'b0),
        .duty_fail    (1'b0),
        .bias_en      (bias_en),
        .preset       (preset),
        .band_start   (band_start),
        .gain_start   (gain_start),
        .lock_enable  (lock_enable),
        .duty_start   (duty_start),
        .ready        (ready),
        .cal_fail     (cal_fail)
    );

    always #4 clk = ~clk;

    int after = 0;
    int cycles = 0;

    initial begin
        void'($value$plusargs("crossing=%d", after));
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (band_start);
        @(negedge clk) band_done = 1'b1;
        @(negedge clk) band_done = 1'b0;
        wait (gain_start);
        @(negedge clk) gain_done = 1'b1;
        @(negedge clk) gain_done = 1'b0;
        fork
            if (after > 0) begin
                repeat (after) @(posedge clk);
                @(negedge clk) crossing = 1'b1;
                @(negedge clk) crossing = 1'b0;
            end
            while (preset && cycles < 1000) begin
                @(posedge clk);
                cycles++;
            end
        join
        $display("released %0d", preset ? -1 : cycles);
        $display("done");
        $finish;
    end

endmodule
