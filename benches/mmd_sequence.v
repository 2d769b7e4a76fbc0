`timescale 1ps/1ps

// Ratio word for the MMD bench. It starts at 16, steps through 15, 16, 13, 16, 14, 16,
// 16, 15, 16 once from the first rising edge of the divider output, and returns to 16.
// The word changes 1 ns after each rising edge of the divider output, as the MASH
// does (900 ps here plus the 100 ps delay of the d_cosim instance).
module mmd_sequence (
    input  wire       clk,
    output reg  [4:0] ratio
);

  localparam int Steps = 9;

  int edges = 0;

  function automatic logic [4:0] step(input int index);
    case (index % 9)
      0: step = 5'd15;
      1: step = 5'd16;
      2: step = 5'd13;
      3: step = 5'd16;
      4: step = 5'd14;
      5: step = 5'd16;
      6: step = 5'd16;
      7: step = 5'd15;
      default: step = 5'd16;
    endcase
  endfunction

  initial ratio = 5'd16;

  always @(posedge clk) begin
    edges <= edges + 1;
    ratio <= #900 (edges < Steps) ? step(edges) : 5'd16;
  end

endmodule
