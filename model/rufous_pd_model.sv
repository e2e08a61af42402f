// Detector: e = t_fb - t_ref - offset of the keeper code; sign of e, magnitude = thresholds of the keeper code below |e|
`timescale 1ns / 1fs

module rufous_pd_model (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic [3:0] keeper,
  output logic [3:0] up,
  output logic [3:0] dn,
  output real        interval_ps
);
  import rufous_model_pkg::*;

  localparam real RESOLVE_NS = 2.0;
  localparam real WINDOW_NS  = 5.0;

  real t_ref, t_fb, interval, excess;
  int  level;
  bit  lead;

  initial begin
    up = 4'b0000;
    dn = 4'b0000;
    t_fb = -100.0;
    interval_ps = 0.0;
  end

  always @(posedge fb) t_fb = $realtime;

  // fb first within half a period before ref, or ref first; a missing fb edge is fb late
  always @(posedge ref_clk) begin
    t_ref = $realtime;
    #(RESOLVE_NS);
    if (t_fb > t_ref - WINDOW_NS)
      interval = t_fb - t_ref;
    else
      interval = WINDOW_NS;
    excess = interval - pd_offset_at(int'(keeper));
    lead   = excess > 0.0;
    level  = 0;
    for (int k = 1; k <= 3; k++)
      if ((lead ? excess : -excess) > pd_threshold[keeper][k]) level = k;
    for (int k = 0; k < 4; k++) begin
      up[k] = lead && level >= k;
      dn[k] = !lead && level >= k;
    end
    interval_ps = interval * 1000.0;
  end

endmodule
