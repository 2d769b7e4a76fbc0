`timescale 1ns / 1ps

// Control logic of the PLL. Everything runs on the reference clock except the MASH and the MMD edge
// counter, which run on the MMD output. The ratio words reach the MASH through a handshake and the edge
// count comes back Gray-coded, so no multi-bit bus crosses raw. Each domain releases its reset on its own
// clock.
module bq_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        bias_en,
    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic        preset,
    output logic [1:0]  pt,
    output logic [4:0]  ratio,
    output logic [4:0]  trim_i,
    output logic [4:0]  trim_q,
    output logic [4:0]  trim_i2,
    output logic [4:0]  trim_q2,
    output logic        pair2_on,

    output logic [4:0]  tap,
    output logic        swap,
    input  logic [3:0]  dec,

    output logic        ready,
    output logic        lock,
    output logic        cal_fail
);

    localparam int COUNT_WIDTH = 13;

    // Resets
    logic ref_rst_n;
    logic div_rst_n;

    bq_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    bq_reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(div_rst_n));

    // Registers
    logic        start;
    logic        duty_read;
    logic        duty_retrim;
    logic [1:0]  duty_select;
    logic        dither;
    logic [4:0]  ratio_int;
    logic [15:0] ratio_frac;
    logic        ratio_changed;
    logic        duty_busy;
    logic [7:0]  duty_reading;
    logic        duty_valid;

    bq_regs regs (
        .clk          (clk_ref),
        .rst_n        (ref_rst_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .start        (start),
        .duty_read    (duty_read),
        .duty_retrim  (duty_retrim),
        .duty_select  (duty_select),
        .dither       (dither),
        .pair2_on     (pair2_on),
        .ratio_int    (ratio_int),
        .ratio_frac   (ratio_frac),
        .ratio_changed(ratio_changed),
        .ready        (ready),
        .lock         (lock),
        .cal_fail     (cal_fail),
        .duty_busy    (duty_busy),
        .band         (band),
        .icp          (icp),
        .trim_i       (trim_i),
        .trim_q       (trim_q),
        .trim_i2      (trim_i2),
        .trim_q2      (trim_q2),
        .duty_reading (duty_reading),
        .duty_valid   (duty_valid)
    );

    // Ratio words to the MMD clock
    logic [21:0] word_div;
    logic        word_busy;

    bq_handshake #(.WIDTH(22), .RESET_VALUE({1'b1, 5'd14, 16'd26214})) ratio_crossing (
        .src_clk  (clk_ref),
        .src_rst_n(ref_rst_n),
        .src_data ({dither, ratio_int, ratio_frac}),
        .src_busy (word_busy),
        .dst_clk  (clk_div),
        .dst_rst_n(div_rst_n),
        .dst_data (word_div)
    );

    bq_mash11 mash (
        .clk      (clk_div),
        .rst_n    (div_rst_n),
        .frac     (word_div[15:0]),
        .nint     (word_div[20:16]),
        .dither_en(word_div[21]),
        .ratio    (ratio)
    );

    // MMD edges counted on the MMD clock, read on the reference clock
    logic [COUNT_WIDTH-1:0] edges;
    logic                   crossing;

    bq_edge_counter #(.WIDTH(COUNT_WIDTH)) edge_counter (
        .div_clk  (clk_div),
        .div_rst_n(div_rst_n),
        .ref_clk  (clk_ref),
        .ref_rst_n(ref_rst_n),
        .edges    (edges),
        .crossing (crossing)
    );

    // Calibration steps
    logic band_start, band_done, band_fail;
    logic gain_start, gain_done, gain_fail;
    logic lock_enable, lost, timeout;
    logic duty_start, duty_done, duty_fail;

    bq_band #(.WIDTH(COUNT_WIDTH)) band_search (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .start(band_start),
        .edges(edges),
        .band (band),
        .done (band_done),
        .fail (band_fail)
    );

    bq_gain #(.WIDTH(COUNT_WIDTH)) gain_trim (
        .clk       (clk_ref),
        .rst_n     (ref_rst_n),
        .start     (gain_start),
        .edges     (edges),
        .ratio_int (ratio_int),
        .ratio_frac(ratio_frac),
        .pt        (pt),
        .icp       (icp),
        .done      (gain_done),
        .fail      (gain_fail)
    );

    bq_lock #(.WIDTH(COUNT_WIDTH)) lock_detect (
        .clk    (clk_ref),
        .rst_n  (ref_rst_n),
        .enable (lock_enable),
        .edges  (edges),
        .lock   (lock),
        .lost   (lost),
        .timeout(timeout)
    );

    // Field commands are taken only while ready.
    bq_duty duty_trim (
        .clk          (clk_ref),
        .rst_n        (ref_rst_n),
        .start        (duty_start),
        .read         (duty_read && ready),
        .retrim       (duty_retrim && ready),
        .select       (duty_select),
        .pair2_on     (pair2_on),
        .dec          (dec),
        .trim_i       (trim_i),
        .trim_q       (trim_q),
        .trim_i2      (trim_i2),
        .trim_q2      (trim_q2),
        .tap          (tap),
        .swap         (swap),
        .busy         (duty_busy),
        .done         (duty_done),
        .fail         (duty_fail),
        .reading      (duty_reading),
        .reading_valid(duty_valid)
    );

    bq_seq sequencer (
        .clk          (clk_ref),
        .rst_n        (ref_rst_n),
        .start        (start),
        .ratio_changed(ratio_changed),
        .crossing     (crossing),
        .band_done    (band_done),
        .band_fail    (band_fail),
        .gain_done    (gain_done),
        .gain_fail    (gain_fail),
        .lock         (lock),
        .lost         (lost),
        .timeout      (timeout),
        .duty_done    (duty_done),
        .duty_fail    (duty_fail),
        .bias_en      (bias_en),
        .preset       (preset),
        .band_start   (band_start),
        .gain_start   (gain_start),
        .lock_enable  (lock_enable),
        .duty_start   (duty_start),
        .ready        (ready),
        .cal_fail     (cal_fail)
    );

endmodule
