`timescale 1ns / 1ps

// Register block on the reference clock. Command bits of the control register act on the write and read
// back as zero. The integer word is clamped so that it and the MASH's -1 to +2 stay within the MMD's 13 to
// 16, and the clamp is flagged in the status. The MASH's second accumulator keeps moving on its residue
// even with a zero fraction and no dither, so the swing is allowed for in every mode.
module bq_regs #(
    parameter logic [4:0]  RATIO_INT_RESET  = 5'd14,
    parameter logic [15:0] RATIO_FRAC_RESET = 16'd26214,  // 14.4, the 3.6 GHz channel
    parameter logic [4:0]  MMD_LOW          = 5'd13,
    parameter logic [4:0]  MMD_HIGH         = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Commands and settings
    output logic        start,
    output logic        duty_read,
    output logic        duty_retrim,
    output logic [1:0]  duty_select,
    output logic        dither,
    output logic        pair2_on,
    output logic [4:0]  ratio_int,
    output logic [15:0] ratio_frac,
    output logic        ratio_changed,

    // Status
    input  logic        ready,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        duty_busy,
    input  logic [2:0]  band,
    input  logic [3:0]  icp,
    input  logic [4:0]  trim_i,
    input  logic [4:0]  trim_q,
    input  logic [4:0]  trim_i2,
    input  logic [4:0]  trim_q2,
    input  logic [7:0]  duty_reading,
    input  logic        duty_valid
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] INTEGER = 4'h1;
    localparam logic [3:0] FRACTION = 4'h2;
    localparam logic [3:0] STATUS = 4'h3;
    localparam logic [3:0] TRIM_PAIR1 = 4'h4;
    localparam logic [3:0] TRIM_PAIR2 = 4'h5;
    localparam logic [3:0] DUTY = 4'h6;
    localparam logic [3:0] RATIO = 4'h7;

    logic [4:0] integer_word;
    logic       clamped;

    // Writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start        <= 1'b0;
            duty_read    <= 1'b0;
            duty_retrim  <= 1'b0;
            duty_select  <= 2'd0;
            dither       <= 1'b1;
            pair2_on     <= 1'b0;
            integer_word <= RATIO_INT_RESET;
            ratio_frac   <= RATIO_FRAC_RESET;
        end else begin
            start       <= 1'b0;
            duty_read   <= 1'b0;
            duty_retrim <= 1'b0;
            if (we)
                case (addr)
                    CONTROL: begin
                        start       <= wdata[0];
                        dither      <= wdata[1];
                        pair2_on    <= wdata[2];
                        duty_read   <= wdata[3];
                        duty_retrim <= wdata[4];
                        duty_select <= wdata[6:5];
                    end
                    INTEGER:  integer_word <= wdata[4:0];
                    FRACTION: ratio_frac   <= wdata;
                    default: ;
                endcase
        end

    // Clamp of the integer word
    localparam logic [4:0] LOWEST  = MMD_LOW + 5'd1;
    localparam logic [4:0] HIGHEST = MMD_HIGH - 5'd2;

    assign ratio_int = integer_word < LOWEST ? LOWEST : integer_word > HIGHEST ? HIGHEST : integer_word;
    assign clamped   = ratio_int != integer_word;

    // A change of the ratio in use restarts calibration
    logic [20:0] ratio_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ratio_last    <= {RATIO_INT_RESET, RATIO_FRAC_RESET};
            ratio_changed <= 1'b0;
        end else begin
            ratio_last    <= {ratio_int, ratio_frac};
            ratio_changed <= {ratio_int, ratio_frac} != ratio_last;
        end

    // Reads
    always_comb
        case (addr)
            CONTROL:    rdata = {9'd0, duty_select, 2'b00, pair2_on, dither, 1'b0};
            INTEGER:    rdata = {11'd0, integer_word};
            FRACTION:   rdata = ratio_frac;
            STATUS:     rdata = {4'd0, icp, band, duty_busy, clamped, cal_fail, lock, ready};
            TRIM_PAIR1: rdata = {3'd0, trim_q, 3'd0, trim_i};
            TRIM_PAIR2: rdata = {3'd0, trim_q2, 3'd0, trim_i2};
            DUTY:       rdata = {7'd0, duty_valid, duty_reading};
            RATIO:      rdata = {11'd0, ratio_int};
            default:    rdata = 16'd0;
        endcase

endmodule
