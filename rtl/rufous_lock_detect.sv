// Lock detector and gear control.
// Lock is declared once a full window of the last 32 detector samples looks like a loop held by its
// own noise: few saturated samples, saturated samples of both signs in about equal numbers, and a
// small mean. It is lost after 64 saturated samples in a row with one sign. The filter moves to the
// tracking gear after TRACK_AFTER cycles in lock, or at once when track is asserted.
// hold_acquisition keeps it in acquisition, and loss of lock returns it there. clear restarts the
// count from an empty window, and hold_off keeps a saturated run from dropping the lock.
`timescale 1ns / 1ps

module rufous_lock_detect #(
  parameter int TRACK_AFTER     = 32,
  // Limits over the 32-sample window. At the noisiest corner's DCO jitter the loop's own phase error
  // in lock is near 19 ps rms, so a quarter of the samples saturate at the calibrated LSB, and 99.7%
  // of a locked loop's windows still pass (lock note). A slipping loop saturates nearly every sample,
  // a pull-in gives a long saturated run of one sign, and a steady error beyond 2 LSB moves the mean,
  // so none of them passes.
  parameter int SATURATED_LIMIT = 16,   // saturated samples
  parameter int IMBALANCE_LIMIT = 8,    // saturated samples of one sign less those of the other
  parameter int SUM_LIMIT       = 128   // detector values in half LSB, a mean of 2 LSB
) (
  input  logic       clk,          // state changes on the falling edge
  input  logic       rst_n,
  input  logic       advance,
  input  logic [1:0] magnitude,
  input  logic       saturated,
  input  logic       lead,
  input  logic       hold_acquisition,
  input  logic       track,
  input  logic       clear,
  input  logic       hold_off,
  output logic       lost,
  output logic       locked,
  output logic       tracking
);

  logic [31:0]       window_lead;
  logic [63:0]       window_magnitude;   // two bits a sample, newest in bits 1:0
  logic [5:0]        filled;
  logic              full, leaving_lead, leaving_saturated;
  logic [1:0]        leaving_magnitude;
  logic [5:0]        saturated_count, saturated_next, lead_count, lead_next;
  logic signed [8:0] sum, sum_next, value_in, value_out;
  logic signed [7:0] imbalance;
  logic              quiet;
  logic [6:0]        slewing, slewing_next;
  logic              slew_lead;
  logic [7:0]        lock_age;
  logic              run_full;

  function automatic logic signed [8:0] detector_value(input logic sample_lead, input logic [1:0] level);
    logic signed [8:0] size;
    size = $signed({6'd0, level, 1'b1});
    return sample_lead ? size : -size;
  endfunction

  always_comb begin
    full              = filled == 6'd32;
    leaving_lead      = window_lead[31];
    leaving_magnitude = window_magnitude[63:62];
    leaving_saturated = full && leaving_magnitude == 2'd3;
    value_in          = detector_value(lead, magnitude);
    value_out         = full ? detector_value(leaving_lead, leaving_magnitude) : 9'sd0;

    saturated_next = saturated_count + 6'(saturated) - 6'(leaving_saturated);
    lead_next      = lead_count + 6'(saturated && lead) - 6'(leaving_saturated && leaving_lead);
    sum_next       = sum + value_in - value_out;
    imbalance      = $signed({1'b0, lead_next, 1'b0}) - $signed({2'b0, saturated_next});

    // the sample now taken completes the window once 31 are held
    quiet = filled >= 6'd31
            && saturated_next <= 6'(SATURATED_LIMIT)
            && imbalance <= $signed(8'(IMBALANCE_LIMIT)) && imbalance >= -$signed(8'(IMBALANCE_LIMIT))
            && sum_next <= $signed(9'(SUM_LIMIT)) && sum_next >= -$signed(9'(SUM_LIMIT));

    if (!saturated)
      slewing_next = 7'd0;
    else if (slewing != 7'd0 && lead != slew_lead)
      slewing_next = 7'd1;
    else if (slewing == 7'd64)
      slewing_next = slewing;
    else
      slewing_next = slewing + 7'd1;
    run_full = slewing_next == 7'd64;
    lost     = run_full && !hold_off;
  end

  // window of the last 32 samples
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_lead      <= '0;
      window_magnitude <= '0;
      filled           <= '0;
      saturated_count  <= '0;
      lead_count       <= '0;
      sum              <= '0;
    end else if (clear) begin
      window_lead      <= '0;
      window_magnitude <= '0;
      filled           <= '0;
      saturated_count  <= '0;
      lead_count       <= '0;
      sum              <= '0;
    end else if (advance) begin
      window_lead      <= {window_lead[30:0], lead};
      window_magnitude <= {window_magnitude[61:0], magnitude};
      if (!full) filled <= filled + 6'd1;
      saturated_count  <= saturated_next;
      lead_count       <= lead_next;
      sum              <= sum_next;
    end
  end

  // run of saturated samples of one sign
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slewing   <= '0;
      slew_lead <= 1'b0;
    end else if (clear) begin
      slewing   <= '0;
      slew_lead <= 1'b0;
    end else if (advance) begin
      slew_lead <= lead;
      slewing   <= slewing_next;
    end
  end

  // lock flag
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      locked <= 1'b0;
    else if (clear)
      locked <= 1'b0;
    else if (advance) begin
      if (lost)
        locked <= 1'b0;
      else if (quiet)
        locked <= 1'b1;
    end
  end

  // gear
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_age <= '0;
      tracking <= 1'b0;
    end else if (advance) begin
      if (!locked || lost)
        lock_age <= '0;
      else if (lock_age != 8'hff)
        lock_age <= lock_age + 8'd1;

      if (track)
        tracking <= 1'b1;
      else if (hold_acquisition || lost)
        tracking <= 1'b0;
      else if (locked && lock_age >= 8'(TRACK_AFTER - 1))
        tracking <= 1'b1;
    end
  end

endmodule
