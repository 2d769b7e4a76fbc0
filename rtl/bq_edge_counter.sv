`timescale 1ns / 1ps

// Counts MMD edges in a Gray-coded register on the divider clock and brings the count to the reference
// clock, where it is decoded to binary. Only one bit moves an edge, so a sample taken mid-change is off
// by at most one count. A reference cycle that sees no edge or two flags a crossing: a divider edge then
// lies within about a cycle's drift of the reference edge.
module bq_edge_counter #(
    parameter int WIDTH = 13
) (
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] edges,
    output logic             crossing
);

    // Divider side
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // Reference side
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    bq_sync #(.WIDTH(WIDTH)) gray_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (gray),
        .q    (gray_sync)
    );

    always_comb
        for (int i = 0; i < WIDTH; i++)
            decoded[i] = ^(gray_sync >> i);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            edges <= '0;
        else
            edges <= decoded;

    // Edges in the last reference cycle other than one
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            crossing <= 1'b0;
        else
            crossing <= decoded - edges != WIDTH'(1);

endmodule
