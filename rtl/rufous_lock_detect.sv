// Lock detector and gear control.
// Lock is declared once 28 of the last 32 detector samples had magnitude 0, and lost after
// 64 saturated samples in a row with one sign. The filter moves to the tracking gear after
// TRACK_AFTER cycles in lock, or at once when track is asserted. hold_acquisition keeps it
// in acquisition, and loss of lock returns it there. clear restarts the count from an empty
// window, and hold_off keeps a saturated run from dropping the lock.
`timescale 1ns / 1ps

module rufous_lock_detect #(
  parameter int TRACK_AFTER = 32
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

  logic [31:0] window;
  logic [5:0]  quiet, quiet_next;
  logic [6:0]  slewing, slewing_next;
  logic        slew_lead;
  logic [7:0]  lock_age;
  logic        settled, run_full;

  always_comb begin
    settled      = magnitude == 2'd0;
    quiet_next = quiet + 6'(settled) - 6'(window[31]);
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
      window <= '0;
      quiet  <= '0;
    end else if (clear) begin
      window <= '0;
      quiet  <= '0;
    end else if (advance) begin
      window <= {window[30:0], settled};
      quiet  <= quiet_next;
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
      else if (quiet_next >= 6'd28)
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
