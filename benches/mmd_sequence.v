`timescale 1ps/1ps

// Ratio word for the MMD bench. It starts at 16, steps through 15, 16, 13, 16, 14, 16,
// 16, 15, 16 once from the first rising edge of the divider output, and returns to 16.
// The word changes 1 ns after each rising edge of the divider output, as the MASH
// does (900 ps here plus the 100 ps delay of the d_cosim instance).
//
// Two set-up trials follow. Each one changes every bit of the word shortly before a
// predicted edge of the output, each bit at its own lead, so that the bench can read
// which bits the ratio register took. The first goes from 16 to 15 and the second back
// to 16, so every bit is tried rising and falling.
module mmd_sequence (
    input  wire       clk,
    output reg  [4:0] ratio
);

  localparam int Steps = 9;

  // Trial edges, counted from the first rising edge as edge 0
  localparam int FirstTrial  = 11;
  localparam int SecondTrial = 13;

  // Leads before the predicted edge in ps, less the 100 ps of the d_cosim instance. The
  // register's clock follows out through two inverters, so the ladder reaches past the edge.
  // Bit 3 leads bit 4 from 16 to 15 and bit 4 leads bit 3 back to 16, so that every
  // word the register can take on the way is a ratio from 8 to 31.
  function automatic int lead(input int trial_index, input int bit_index);
    case ({trial_index[0], bit_index[2:0]})
      4'b0_100: lead = 90;
      4'b0_011: lead = 140;
      4'b0_010: lead = 40;
      4'b0_001: lead = -10;
      4'b0_000: lead = -60;
      4'b1_100: lead = 115;
      4'b1_011: lead = 65;
      4'b1_010: lead = 15;
      4'b1_001: lead = -35;
      default:  lead = -85;
    endcase
  endfunction

  int edges = 0;
  realtime last_edge = 0;
  realtime i_period = 0;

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

  task automatic trial(input logic [4:0] word, input int ratio_now, input int trial_index);
    realtime wait_for;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      wait_for = ratio_now * i_period - lead(trial_index, bit_index) - 100;
      ratio[bit_index] <= #(wait_for) word[bit_index];
    end
  endtask

  initial ratio = 5'd16;

  always @(posedge clk) begin
    // I period from the period of 16 that ends at edge 10
    if (edges == FirstTrial - 1) i_period = ($realtime - last_edge) / 16.0;
    last_edge = $realtime;

    if (edges < Steps) ratio <= #900 step(edges);
    else if (edges == FirstTrial - 1) trial(5'd15, 16, 0);
    else if (edges == SecondTrial - 1) trial(5'd16, 15, 1);
    edges = edges + 1;
  end

endmodule
