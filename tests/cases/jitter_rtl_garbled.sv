module rufous_logic #(
  parameter int GAIN_P_ACQ    = 16384,
  parameter int GAIN_I_ACQ    = 512,
  parameter int GAIN_P_TRK    = $clog2(LSB_FS) * 11141,
  parameter int GAIN_I_TRK    = 237,
  parameter int LSB_FS        = 8000
) ();
endmodule
