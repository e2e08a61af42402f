// DCO: f = f_table(band, code) x (1 + drift + band_drift[band]), with white period jitter that can
// scale with the frequency.
// A new band or code is reached through a first-order lag of the fitted code path's time constant,
// applied once a half period.
`timescale 1ns / 1fs

module rufous_dco_model (
  input  logic [2:0] band,
  input  logic [8:0] code,
  output logic       dco
);
  import rufous_model_pkg::*;

  real drift = 0.0;     // fraction of frequency, set by the harness
  real band_drift [8] = '{default: 0.0};
  int  seed  = 1;
  real frequency_mhz, target_mhz, period_ns, half_ns;

  function automatic real frequency_now();
    return dco_table_mhz(int'(band), int'(code)) * (1.0 + drift + band_drift[band]);
  endfunction

  initial begin
    dco = 1'b0;
    #0.001;
    frequency_mhz = frequency_now();
    forever begin
      period_ns = 1000.0 / frequency_mhz + dco_jitter_at(frequency_mhz) * normal(seed);
      for (int half = 0; half < 2; half++) begin
        #(period_ns / 2.0) dco = ~dco;
        target_mhz = frequency_now();
        if (dco_settle > 0.0)
          frequency_mhz = target_mhz + (frequency_mhz - target_mhz) * $exp(-period_ns / 2.0 / dco_settle);
        else
          frequency_mhz = target_mhz;
      end
    end
  end

  // code range
  always @(band or code)
    assert (!$isunknown({band, code})) else $error("dco: band or code unknown at %0t", $realtime);

endmodule
