`timescale 1ns / 1ps

// MASH 1-1 modulator for the MMD ratio, clocked by the MMD output. The second accumulator adds the
// first one's registered residue, so we delay the first carry by one cycle to line up with the second
// stage's difference. That gives y[n] = c1[n-1] + c2[n] - c2[n-1] = z^-1 X - (1 - z^-1)^2 E2, within
// -1..2. A 23-bit maximal-length LFSR (x^23 + x^18 + 1) adds one LSB to the first accumulator's input
// when dither_en is high, and the registered word nint + y reaches the MMD a cycle before it is used.
module bq_mash11 #(
    parameter logic [15:0] ACC1_RESET  = 16'd0,
    parameter logic [15:0] ACC2_RESET  = 16'd0,
    parameter logic [22:0] LFSR_SEED   = 23'h1d2b5f,  // nonzero, a zero seed stalls the LFSR
    parameter logic [4:0]  RATIO_RESET = 5'd14
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] frac,
    input  logic [4:0]  nint,
    input  logic        dither_en,
    output logic [4:0]  ratio
);

    logic [15:0] acc1;
    logic [15:0] acc2;
    logic        carry1_delayed;
    logic        carry2_delayed;
    logic [22:0] lfsr;

    // Accumulators
    logic        dither;
    logic [16:0] sum1;
    logic [16:0] sum2;

    assign dither = dither_en & lfsr[22];
    assign sum1   = {1'b0, acc1} + {1'b0, frac} + {16'd0, dither};
    assign sum2   = {1'b0, acc2} + {1'b0, acc1};

    // Noise-shaped offset
    logic [4:0] offset;
    logic [4:0] ratio_next;

    assign offset     = {4'd0, carry1_delayed} + {4'd0, sum2[16]} - {4'd0, carry2_delayed};
    assign ratio_next = nint + offset;

    // State
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1           <= ACC1_RESET;
            acc2           <= ACC2_RESET;
            carry1_delayed <= 1'b0;
            carry2_delayed <= 1'b0;
            lfsr           <= LFSR_SEED;
            ratio          <= RATIO_RESET;
        end else begin
            acc1           <= sum1[15:0];
            acc2           <= sum2[15:0];
            carry1_delayed <= sum1[16];
            carry2_delayed <= sum2[16];
            lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            ratio          <= ratio_next;
        end
    end

endmodule
