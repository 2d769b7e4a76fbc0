`timescale 1ns / 1ps

// Carries a word from one clock domain to another by a toggle request and acknowledge. The sender holds
// the word until the acknowledge returns, so the receiver takes it on a clean edge of its own clock.
module bq_handshake #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_busy,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    // Sender
    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge_sync;
    logic             acknowledge;

    assign src_busy = request != acknowledge_sync;

    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (!src_busy && src_data != held) begin
            held    <= src_data;
            request <= ~request;
        end

    bq_sync acknowledge_synchroniser (
        .clk  (src_clk),
        .rst_n(src_rst_n),
        .d    (acknowledge),
        .q    (acknowledge_sync)
    );

    // Receiver
    logic request_sync;

    bq_sync request_synchroniser (
        .clk  (dst_clk),
        .rst_n(dst_rst_n),
        .d    (request),
        .q    (request_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            dst_data    <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            dst_data    <= held;
            acknowledge <= request_sync;
        end

endmodule
