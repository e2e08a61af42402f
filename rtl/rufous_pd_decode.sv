// Detector thermometer code to a signed value in half LSB
`timescale 1ns / 1ps

module rufous_pd_decode (
  input  logic [3:0]        up,
  input  logic [3:0]        dn,
  output logic              lead,       // ref came first, so the code must rise
  output logic [1:0]        magnitude,
  output logic              saturated,
  output logic signed [3:0] d2          // 2d: +-1, +-3, +-5 or +-7
);

  logic [3:1] taps;

  always_comb begin
    lead      = up[0];
    taps      = lead ? up[3:1] : dn[3:1];
    magnitude = 2'(taps[1]) + 2'(taps[2]) + 2'(taps[3]);
    saturated = magnitude == 2'd3;
    d2        = lead ? 4'sd1 + 4'($signed({1'b0, magnitude, 1'b0}))
                     : -4'sd1 - 4'($signed({1'b0, magnitude, 1'b0}));
  end

endmodule
