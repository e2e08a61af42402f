// Unsigned restoring divider. The default takes two quotient bits a cycle, and a numerator below
// 2^32 skips its 16 zero leading bits, so the common divisions take 16 cycles. With ONE_BIT set it
// takes one bit a cycle, or four below a denominator of 32, and steps only through the quotient's
// own bits: a first cycle finds how many there can be from the lengths of numerator and
// denominator, and a second loads the numerator bits above them into the remainder. Both give the
// same quotient, a zero denominator included, and the one-bit divider is never done earlier.
`timescale 1ns / 1ps

module rufous_divide #(
  parameter bit ONE_BIT = 1'b0
) (
  input  logic        clk,          // falling edge
  input  logic        rst_n,
  input  logic        start,
  input  logic [47:0] numerator,    // held while busy
  input  logic [31:0] denominator,  // held while busy
  output logic        done,
  output logic        busy,
  output logic [47:0] quotient
);

  logic [5:0]  bit_index;
  logic [32:0] remainder;

  if (!ONE_BIT) begin : g_two_bits
    logic [32:0] first_remainder, trial, second_trial;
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
  end else begin : g_one_bit
    logic        loading, narrow, finished;
    logic [5:0]  numerator_length, denominator_length;
    logic [6:0]  steps;
    logic [5:0]  shift;
    logic [4:0]  elapsed, latency;
    logic [32:0] trial;
    logic [4:0]  narrow_remainder;
    logic [3:0]  narrow_bits;
    logic        last;

    // A quotient has at most length(n) - length(d) + 1 bits, and the numerator bits above them
    // are below the denominator, so they go straight into the remainder.
    always_comb begin
      numerator_length = '0;
      for (int k = 0; k < 48; k++)
        if (numerator[k]) numerator_length = 6'(k + 1);
      denominator_length = '0;
      for (int k = 0; k < 32; k++)
        if (denominator[k]) denominator_length = 6'(k + 1);
      shift = narrow ? 6'((steps + 7'd3) & 7'h7c) : steps[5:0];
      trial = {remainder[31:0], quotient[47]} - {1'b0, denominator};
    end

    // a denominator below 32 leaves a 5-bit remainder, short enough for four bits a cycle
    always_comb begin
      narrow_remainder = remainder[4:0];
      for (int k = 0; k < 4; k++) begin
        if ({narrow_remainder, quotient[47 - k]} >= {1'b0, denominator[4:0]}) begin
          narrow_remainder = 5'({narrow_remainder, quotient[47 - k]} - {1'b0, denominator[4:0]});
          narrow_bits[3 - k] = 1'b1;
        end else begin
          narrow_remainder = 5'({narrow_remainder, quotient[47 - k]});
          narrow_bits[3 - k] = 1'b0;
        end
      end
    end

    // Where it is quicker, done waits for the two-bit divider's 16 or 24 cycles, so that the steps
    // around it keep their timing.
    assign last = loading ? (denominator == '0 || steps[6] || steps == '0)
                          : !finished && bit_index == '0;

    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        busy      <= 1'b0;
        done      <= 1'b0;
        loading   <= 1'b0;
        narrow    <= 1'b0;
        finished  <= 1'b0;
        steps     <= '0;
        elapsed   <= '0;
        latency   <= '0;
        bit_index <= '0;
        remainder <= '0;
        quotient  <= '0;
      end else begin
        done <= 1'b0;
        if (start && !busy) begin
          busy     <= 1'b1;
          loading  <= 1'b1;
          finished <= 1'b0;
          narrow   <= denominator[31:5] == '0;
          steps    <= 7'(numerator_length) + 7'd1 - 7'(denominator_length);
          elapsed  <= 5'd1;
          latency  <= numerator[47:32] == '0 ? 5'd16 : 5'd24;
        end else if (busy) begin
          if (elapsed != '1) elapsed <= elapsed + 5'd1;
          if (loading) begin
            loading <= 1'b0;
            if (denominator == '0)
              // as the two-bit divider, whose remainder then only shifts the numerator through
              quotient <= numerator[47:32] == '0 ? 48'h0000_ffff_ffff : {32'hffff_ffff, ~numerator[47:32]};
            else if (steps[6] || steps == '0)
              quotient <= '0;
            else begin
              remainder <= 33'(numerator >> shift);
              quotient  <= numerator << (6'd48 - shift);
              bit_index <= narrow ? 6'(shift[5:2]) - 6'd1 : shift - 6'd1;
            end
          end else if (!finished) begin
            if (narrow) begin
              remainder <= 33'(narrow_remainder);
              quotient  <= {quotient[43:0], narrow_bits};
            end else if (!trial[32]) begin
              remainder <= trial;
              quotient  <= {quotient[46:0], 1'b1};
            end else begin
              remainder <= {remainder[31:0], quotient[47]};
              quotient  <= {quotient[46:0], 1'b0};
            end
            if (bit_index != '0) bit_index <= bit_index - 6'd1;
          end

          if ((last || finished) && elapsed >= latency) begin
            busy     <= 1'b0;
            done     <= 1'b1;
            finished <= 1'b0;
          end else if (last)
            finished <= 1'b1;
        end
      end
    end
  end

endmodule
