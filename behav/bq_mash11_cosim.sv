`timescale 1ps / 1ps

// bq_mash11 for ngspice d_cosim, with its words fixed by parameters and a clock-to-out delay
module bq_mash11_cosim #(
    parameter int FRAC       = 26214,
    parameter int NINT       = 14,
    parameter int DITHER     = 1,
    parameter int ACC1       = 0,
    parameter int ACC2       = 0,
    parameter int SEED       = 23'h1d2b5f,
    parameter int CLK_TO_OUT = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] ratio
);

    logic [4:0] ratio_q;

    // d_cosim sets the inputs before any process waits on them, so a reset held from time zero gives no
    // negedge and the state stays X. We drive one reset edge at 1 ps, as a power-on reset would.
    logic [1:0] start = 2'd0;
    logic       reset_n;

    initial begin
        #1 start = 2'd1;
        #1 start = 2'd2;
    end

    assign reset_n = (start == 2'd0) ? 1'b1 : (start == 2'd1) ? 1'b0 : rst_n;

    bq_mash11 #(
        .ACC1_RESET(16'(ACC1)),
        .ACC2_RESET(16'(ACC2)),
        .LFSR_SEED (23'(SEED))
    ) mash (
        .clk      (clk),
        .rst_n    (reset_n),
        .frac     (16'(FRAC)),
        .nint     (5'(NINT)),
        .dither_en(DITHER != 0),
        .ratio    (ratio_q)
    );

    assign #(CLK_TO_OUT) ratio = ratio_q;

    // An X on clk counts as an edge, as from an adc_bridge with in_low below in_high
    bit clock_warned = 1'b0;

    always @(clk)
        if ($isunknown(clk) && !clock_warned) begin
            $display("bq_mash11_cosim error: clk unknown at %0t ps", $time);
            clock_warned = 1'b1;
        end

endmodule

// The MASH and the behavioural divider in one d_cosim instance. libvvp runs one simulation a process, so a
// deck that needs both uses this top and joins div to clk and ratio to word through its own bridges.
module bq_mash11_div_cosim #(
    parameter int FRAC        = 26214,
    parameter int NINT        = 14,
    parameter int DITHER      = 1,
    parameter int ACC1        = 0,
    parameter int ACC2        = 0,
    parameter int SEED        = 23'h1d2b5f,
    parameter int CLK_TO_OUT  = 1000,
    parameter int DELAY       = 300,
    parameter int RATIO_START = 14,
    parameter int STAMP       = 0,
    parameter int HIGH        = 0,
    parameter int WORDS       = 0
) (
    input  logic       iclk,
    input  logic [4:0] word,
    input  logic       clk,
    input  logic       rst_n,
    output logic       div,
    output logic [4:0] ratio
);

    bq_div_behav #(
        .DELAY      (DELAY),
        .RATIO_START(RATIO_START),
        .STAMP      (STAMP),
        .HIGH       (HIGH),
        .WORDS      (WORDS)
    ) divider (
        .iclk (iclk),
        .ratio(word),
        .div  (div)
    );

    bq_mash11_cosim #(
        .FRAC      (FRAC),
        .NINT      (NINT),
        .DITHER    (DITHER),
        .ACC1      (ACC1),
        .ACC2      (ACC2),
        .SEED      (SEED),
        .CLK_TO_OUT(CLK_TO_OUT)
    ) mash (
        .clk  (clk),
        .rst_n(rst_n),
        .ratio(ratio)
    );

endmodule

// The MASH and the bench's reference clock in one d_cosim instance, for the transistor loop. The reference
// starts LEAD after the divider's first rising edge and steps by STEP after STEP_AFTER periods.
module bq_mash11_ref_cosim #(
    parameter int FRAC       = 26214,
    parameter int NINT       = 14,
    parameter int DITHER     = 1,
    parameter int ACC1       = 0,
    parameter int ACC2       = 0,
    parameter int SEED       = 23'h1d2b5f,
    parameter int CLK_TO_OUT = 1000,
    parameter int LEAD       = 1300,
    parameter int PERIOD     = 8000,
    parameter int STEP_AFTER = 0,
    parameter int STEP       = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] ratio,
    output logic       ref_clock
);

    bq_mash11_cosim #(
        .FRAC      (FRAC),
        .NINT      (NINT),
        .DITHER    (DITHER),
        .ACC1      (ACC1),
        .ACC2      (ACC2),
        .SEED      (SEED),
        .CLK_TO_OUT(CLK_TO_OUT)
    ) mash (
        .clk  (clk),
        .rst_n(rst_n),
        .ratio(ratio)
    );

    bq_reference #(
        .LEAD      (LEAD),
        .PERIOD    (PERIOD),
        .STEP_AFTER(STEP_AFTER),
        .STEP      (STEP)
    ) reference (
        .div      (clk),
        .ref_clock(ref_clock)
    );

endmodule
