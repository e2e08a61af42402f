// First-order sigma-delta of the six fractional bits onto the 9-bit code
`timescale 1ns / 1ps

module rufous_sigma_delta (
  input  logic        clk,      // state changes on the falling edge
  input  logic        load,
  input  logic        advance,
  input  logic [14:0] word,     // Q9.6
  output logic [8:0]  code
);

  logic [5:0] residue;
  logic [6:0] sum;
  logic [9:0] raised;

  always_comb begin
    sum    = {1'b0, residue} + {1'b0, word[5:0]};
    raised = {1'b0, word[14:6]} + 10'(sum[6]);
    code   = raised[9] ? 9'd511 : raised[8:0];
  end

  always_ff @(negedge clk) begin
    if (load)
      residue <= '0;
    else if (advance)
      residue <= sum[5:0];
  end

endmodule
