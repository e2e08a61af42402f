// Frequency counter: counts rising edges of the output clock over a gate of whole reference cycles.
// The gate opens and closes on falling edges of ref_in and reaches the output clock through a
// two-flop synchroniser and a clock gate, so both ends see the same delay and the count is exact to
// one edge. Only the synchroniser and the gated first stage run on count_clk; every later bit is a
// ripple stage clocked by the bit below, so no carry chain has to settle within an output period.
// The ripple has long settled when the reference domain reads it, four cycles after the gate
// closes, and the counter is then held clear until the next gate opens.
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
  logic        gate, clearing;
  logic [1:0]  gate_sync;
  logic [15:0] edges;

  // gate, read and clear in the reference domain
  always_ff @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      gate      <= 1'b0;
      clearing  <= 1'b1;
      busy      <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
      settle    <= '0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        gate      <= 1'b1;
        clearing  <= 1'b0;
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
          busy     <= 1'b0;
          done     <= 1'b1;
          /* verilator lint_off SYNCASYNCNET */
          count    <= edges;    // read long after the last ripple edge
          /* verilator lint_on SYNCASYNCNET */
          clearing <= 1'b1;
        end else
          settle <= settle - 3'd1;
      end
    end
  end

  // gate synchroniser on the output clock
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      gate_sync <= '0;
    else
      gate_sync <= {gate_sync[0], gate};
  end

  // Clock gate for the first stage, the kit's latch-based gate, so the stage sees only whole pulses
  // and toggles from its own inverted output with no gate between flops at 1.6 GHz. The clear is
  // released at the same falling edge of ref_in that opens the gate, and the gate needs two output
  // clock edges to reach the clock gate, so the release always comes first.
  logic gated_clk, first_n;

  sg13g2_lgcp_1 clock_gate (
    .CLK  (count_clk),
    .GATE (gate_sync[1]),
    .GCLK (gated_clk)
  );

  sg13g2_dfrbp_1 first (
    .CLK     (gated_clk),
    .D       (first_n),
    .RESET_B (!clearing),
    .Q       (edges[0]),
    .Q_N     (first_n)
  );

  // ripple stages
  // Their clear passes a gate of its own, which reset also drives, so the clear of the first stage
  // keeps a lightly loaded net for its tighter bound.
  logic ripple_clear;

  assign ripple_clear = clearing || !rst_n;

  for (genvar k = 1; k < 16; k++) begin : g_ripple
    logic stage;

    always_ff @(negedge edges[k - 1] or posedge ripple_clear) begin
      if (ripple_clear)
        stage <= 1'b0;
      else
        stage <= !stage;
    end

    assign edges[k] = stage;
  end

endmodule

// Kit cells for the output clock: a flop with an inverted output and a latch-based clock gate.
// Synthesis keeps the kit cells, and simulation uses the models below.
`ifdef SYNTHESIS
(* blackbox *)
module sg13g2_dfrbp_1 (
  input  logic CLK,
  input  logic D,
  input  logic RESET_B,
  output logic Q,
  output logic Q_N
);
endmodule

(* blackbox *)
module sg13g2_lgcp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
endmodule
`else
/* verilator lint_off DECLFILENAME */
module sg13g2_dfrbp_1 (
  input  logic CLK,
  input  logic D,
  input  logic RESET_B,
  output logic Q,
  output logic Q_N
);

  always_ff @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
  end

  assign Q_N = !Q;

endmodule

module sg13g2_lgcp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch begin
    if (!CLK)
      enable = GATE;
  end

  assign GCLK = CLK && enable;

endmodule
/* verilator lint_on DECLFILENAME */
`endif
