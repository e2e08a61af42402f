module rufous_logic #(
  parameter int LSB_FS        = 8000,
  parameter int GAIN_P_TRK    = 44567 / 4,
  parameter int GAIN_I_TRK    = GAIN_P_TRK * GAIN_P_TRK / 524288
) ();
endmodule
