// Output /2 and feedback divide by N with a fixed delay from the count's last output edge to fb
`timescale 1ns / 1fs

module rufous_divider_model (
  input  logic       dco,
  input  logic [2:0] p,
  input  logic       n16,
  input  logic       restart,
  output logic       out_clk,
  output logic       fb
);
  import rufous_model_pkg::*;

  real first_edge_at = -1.0;   // set by the harness before a restart: fb time of the first edge, ns
  int  modulus, count;
  real delay, extra, last_edge, out_period;
  bit  aligning;

  initial begin
    out_clk    = 1'b0;
    fb         = 1'b0;
    count      = 0;
    extra      = 0.0;
    last_edge  = 0.0;
    out_period = 1.0;
    aligning   = 1'b0;
  end

  // N = 8 + 4 p2 + 2 p1 + p0, or 16
  always_comb modulus = n16 ? 16 : 8 + int'(p);

  always @(posedge dco) out_clk <= ~out_clk;

  task automatic fire(input real at);
    fork
      begin
        #(at - $realtime) fb = 1'b1;
        #4.0 fb = 1'b0;
      end
    join_none
  endtask

  // count output edges; a restart starts a new count and may place the first edge on request
  // the harness sets first_edge_at on the same edge, so it is read a picosecond later
  always @(posedge restart) begin
    count    = 0;
    extra    = 0.0;
    #0.001 aligning = first_edge_at > 0.0;
  end

  always @(posedge out_clk) begin
    if (last_edge > 0.0) out_period = $realtime - last_edge;
    last_edge = $realtime;
    delay     = divider_delay[modulus];
    if (aligning) begin
      if ($realtime + out_period + delay > first_edge_at) begin
        extra    = first_edge_at - $realtime - delay;
        if (extra < 0.0) extra = 0.0;
        aligning = 1'b0;
        count    = 0;
        fire($realtime + delay + extra);
      end
    end else begin
      count++;
      if (count >= modulus) begin
        count = 0;
        fire($realtime + delay + extra);
      end
    end
  end

endmodule
