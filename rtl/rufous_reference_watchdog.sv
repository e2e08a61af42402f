// Reference watchdog: every flop of the loop runs on ref_in, so only the output clock can notice
// that the reference has stopped. A toggle of ref_in is synchronised into the domain of the halved
// output clock and clears a ripple counter of output clock edges; 128 edges without a toggle set
// lost (38 ns at the fastest output clock of 3.4 GHz, 0.36 us at the slowest of 0.35 GHz, where a
// running reference toggles every 10 ns). The reference domain keeps a flag that lost sets at once
// and that only the sequencer clears, after it has seen the reference again.
`timescale 1ns / 1ps

module rufous_reference_watchdog (
  input  logic ref_in,
  input  logic count_clk,
  input  logic rst_n,
  input  logic acknowledge,     // reference domain, falling edge, high in reset
  output logic lost,            // count_clk domain
  output logic lost_flag        // set by lost, cleared by acknowledge
);

  logic       toggle, seen, half_n;
  logic [2:0] toggle_sync;
  logic [7:0] quiet;

  // reference activity
  always_ff @(posedge ref_in or negedge rst_n) begin
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= !toggle;
  end

  // Output clock halved by a free-running kit flop that toggles from its inverted output, so no
  // gate sits between flops at 1.6 GHz. The synchroniser and seen run on its falling edges, as does
  // the first counting stage, so the clear from seen has a whole halved period to reach it.
  sg13g2_dfrbp_1 first (
    .CLK     (count_clk),
    .D       (half_n),
    .RESET_B (rst_n),
    .Q       (quiet[0]),
    .Q_N     (half_n)
  );

  always_ff @(negedge quiet[0] or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      seen        <= 1'b1;
    end else begin
      toggle_sync <= {toggle_sync[1:0], toggle};
      seen        <= toggle_sync[2] != toggle_sync[1];
    end
  end

  // output clock edges since the last toggle, in pairs, as a ripple counter
  for (genvar k = 1; k < 8; k++) begin : g_ripple
    logic stage;

    always_ff @(negedge quiet[k - 1] or posedge seen) begin
      if (seen)
        stage <= 1'b0;
      else
        stage <= !stage;
    end

    assign quiet[k] = stage;
  end

  always_ff @(posedge quiet[7] or posedge seen) begin
    if (seen)
      lost <= 1'b0;
    else
      lost <= 1'b1;
  end

  // Flag for the reference domain. A flop with an asynchronous set and reset does not map onto the
  // kit's cells, so reset clears it through acknowledge, which the sequencer holds high in reset.
  always_ff @(negedge ref_in or posedge lost) begin
    if (lost)
      lost_flag <= 1'b1;
    else if (acknowledge)
      lost_flag <= 1'b0;
  end

endmodule
