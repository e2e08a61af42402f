module rufous_logic #(
  parameter int KDCO_FS     = 3750,
  parameter int LSB_FS      = 8000,
  parameter int KP_ACQ      = 2478 * LSB_FS / KDCO_FS
) ();
endmodule
