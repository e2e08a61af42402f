module rufous_logic #(
  parameter int GAIN_P_ACQ    = 16384,
  parameter int GAIN_I_ACQ    = 512,
  parameter int GAIN_P_TRK    = 11141,
  parameter int LSB_FS        = 8000
) ();
endmodule
