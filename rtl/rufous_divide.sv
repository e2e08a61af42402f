// Unsigned restoring divider, two quotient bits a cycle. A numerator below 2^32 skips its 16 zero
// leading bits, so the common divisions take 16 cycles.
`timescale 1ns / 1ps

module rufous_divide (
  input  logic        clk,          // falling edge
  input  logic        rst_n,
  input  logic        start,
  input  logic [47:0] numerator,
  input  logic [31:0] denominator,
  output logic        done,
  output logic        busy,
  output logic [47:0] quotient
);

  logic [5:0]  bit_index;
  logic [32:0] remainder, first_remainder;
  logic [32:0] trial, second_trial;
  logic [47:0] first_quotient;

  // two restoring steps in one cycle
  always_comb begin
    trial = {remainder[31:0], quotient[47]} - {1'b0, denominator};
    if (!trial[32]) begin
      first_remainder = trial;
      first_quotient  = {quotient[46:0], 1'b1};
    end else begin
      first_remainder = {remainder[31:0], quotient[47]};
      first_quotient  = {quotient[46:0], 1'b0};
    end
    second_trial = {first_remainder[31:0], first_quotient[47]} - {1'b0, denominator};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bit_index <= '0;
      remainder <= '0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy      <= 1'b1;
        remainder <= '0;
        if (numerator[47:32] == '0) begin
          bit_index <= 6'd31;
          quotient  <= {numerator[31:0], 16'd0};
        end else begin
          bit_index <= 6'd47;
          quotient  <= numerator;
        end
      end else if (busy) begin
        if (!second_trial[32]) begin
          remainder <= second_trial;
          quotient  <= {first_quotient[46:0], 1'b1};
        end else begin
          remainder <= {first_remainder[31:0], first_quotient[47]};
          quotient  <= {first_quotient[46:0], 1'b0};
        end
        if (bit_index == 6'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else
          bit_index <= bit_index - 6'd2;
      end
    end
  end

endmodule
