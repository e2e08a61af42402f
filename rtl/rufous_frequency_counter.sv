// Frequency counter: counts rising edges of the output clock over a gate of whole reference cycles.
// The gate is set and cleared on falling edges of ref_in and passes a two-flop synchroniser into
// the counted clock, so both ends see the same delay and the count is exact to one edge. The
// result is read in the reference domain four cycles after the gate closes, when the counter has
// stopped.
`timescale 1ns / 1ps

module rufous_frequency_counter (
  input  logic        ref_in,       // falling edge
  input  logic        count_clk,    // output clock, rising edge
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  gate_cycles,
  output logic        done,
  output logic        busy,
  output logic [15:0] count
);

  logic [9:0]  remaining;
  logic [2:0]  settle;
  logic        gate;
  logic [2:0]  gate_sync;
  logic [15:0] edges;

  // gate in the reference domain
  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      gate      <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
      settle    <= '0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        gate      <= 1'b1;
        busy      <= 1'b1;
        remaining <= gate_cycles - 10'd1;
      end else if (gate) begin
        if (remaining == '0) begin
          gate   <= 1'b0;
          settle <= 3'd4;
        end else
          remaining <= remaining - 10'd1;
      end else if (busy) begin
        if (settle == '0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= edges;
        end else
          settle <= settle - 3'd1;
      end
    end
  end

  // edge count in the output clock's domain
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync <= '0;
      edges     <= '0;
    end else begin
      gate_sync <= {gate_sync[1:0], gate};
      if (gate_sync[1] && !gate_sync[2])
        edges <= 16'd1;
      else if (gate_sync[1])
        edges <= edges + 16'd1;
    end
  end

endmodule
