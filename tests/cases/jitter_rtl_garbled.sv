module rufous_logic #(
  parameter int KDCO_FS     = 3750,
  parameter int LSB_FS      = 8000,
  parameter int KP_TRK      = $clog2(LSB_FS) * 1408,
  parameter int KI_TRK      = 30 * LSB_FS / KDCO_FS
) ();
endmodule
