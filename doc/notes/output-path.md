# Output path and bias cell

The output path takes the DCO's CML clock (1.6 to 3.2 GHz), halves it in `cml_divide2`, turns it into
a 1.2 V CMOS clock in `cml_to_cmos`, and drives the tile load through `output_buffer`. The
`bias_cell` serves every CML block with 50 uA.

## Cells

| Cell | Ports, in order | Supply |
|---|---|---|
| bias_cell | vdd_cml vss ib_dco ib_div2 ib_divcml ib_conv_out ib_conv_div | vdd_cml |
| cml_divide2 | vdd_cml vss ibias clkp clkn outp outn | vdd_cml |
| cml_to_cmos | vdd vdd_cml vss ibias inp inn out | vdd (vdd_cml is not used inside) |
| output_buffer | vdd vss in out | vdd |

**bias_cell** is a beta multiplier at 10 uA a branch (M2 four times M1) with an rsil source resistor
of 550 um by 0.5 um. The pair sits near weak inversion, so the current goes as VT over R, and rsil's
+3100 ppm/K cancels VT's rise: at typical process the current moves by less than 3% from -40 to 125 C. Each
output is a PMOS five units wide. The PMOS mirror is of sg13_hv_pmos, because on 1.89 V an output
into a 0.55 V diode sees 1.35 V, over the lv rating. Start-up is a weak hv PMOS pull-up on node `st`, an lv NMOS that
pulls `st` low once M1 conducts, and an hv NMOS that feeds M1 from vdd_cml while `st` is high. The
two start-up devices that see the whole supply on their gate are hv devices.

**cml_divide2** is a master-slave pair of latches. Each latch has an npn13G2 track pair and latch pair
over an sg13_lv_nmos clock pair and a 300 uA tail, with 1 kohm rppd loads for a 0.3 V swing. The
clock is AC coupled through 100 fF cap_cmim capacitors and re-biased through 20 kohm from the
`ibias` node, which sits 0.47 V above the mirror diode (9.5 kohm in series with it). This holds
the tail node near 0.3 V whatever the DCO's common mode, and keeps it at 0.25 V or more at 1.71 V
and -40 C, where the emitters fall to about 0.64 V. Inputs see about 20 fF in series with the
coupling capacitor.

**cml_to_cmos** AC couples each input (100 fF) onto gates biased from `ibias` in the same way, 6 kohm
above its diode. Two five-transistor comparators on vdd (100 uA tails, swapped inputs) give
complementary clocks, each restored by an inverter. Half-strength cross-coupled keepers between the
two restored clocks pair each comparator's slow rising edge with the other's fast falling edge, so
the duty stays near 50%. The output driver (2u/4u) has a dummy on the other side. Because of the
coupling, the threshold follows the input's mean: a 1/3-duty input at 267 MHz (divider cell in
/3) comes out at 34.5% to 34.6% at typical, slow-cold and fast-hot (hand runs with the bias cell).

**output_buffer** is four inverters tapering by about 3 (NMOS 1, 3, 8 and 20 um, PMOS twice that)
into 0.5 pF.

## Results

From `signoff sim signoff/rufous_tick.toml output_path --corner ...` (with `--at` for the two crossings), schematics with wire loads, the /2 loaded
by `cml_to_cmos` and the divider's own `divider_cml_cell` (copied from its branch for the run). The
DCO stand-in is a 0.3 V CML pulse with 30 ps edges behind 500 ohm. Figures are at the 3.2 GHz
input (1.6 GHz out) unless marked.

| Corner | typical | slow, -40 C | slow | fast | fast, 125 C, 1.14 V and 1.71 V |
|---|---|---|---|---|---|
| bias output (uA) | 51.8 | 41.4 | 42.4 | 68.1 | 62.5 |
| bias total (uA) | 280 | 224 | 229 | 368 | 338 |
| bias started after (us, 5 us ramp) | 3.6 | 4.8 | 4.6 | 2.8 | 3.0 |
| clk_out (GHz) | 1.601 | 1.601 | 1.601 | 1.600 | 1.601 |
| duty at clk_out (%) | 51.1 | 48.5 | 50.2 | 51.1 | 51.5 |
| duty at 0.8 GHz (%) | 50.7 | 50.0 | 50.6 | 50.6 | 50.8 |
| clk_out rise / fall, 10-90 (ps) | 104 / 90 | 128 / 113 | 143 / 130 | 73 / 68 | 95 / 96 |
| /2 swing, each side (V) | 0.27 | 0.24 | 0.23 | 0.34 | 0.32 |
| lowest latch tail node (V) | 0.32 | 0.25 | 0.30 | 0.37 | 0.39 |
| /2 power (mW) | 1.11 | 0.81 | 0.85 | 1.57 | 1.30 |
| converter power (mW) | 0.42 | 0.32 | 0.34 | 0.54 | 0.46 |
| buffer power into 0.5 pF (mW) | 1.76 | 1.56 | 1.57 | 1.96 | 1.60 |
| CPU time of the bench (s) | 21 | 21 | 21 | 23 | 28 |

The divider's first cell divided the /2 output by 2 in every run. Outside the bench, hand runs of
the same deck showed the /2 dividing correctly at 4.6 and 6 GHz (typical, slow-hot and slow-cold)
and at 1.2 GHz (typical, slow-cold and fast-hot), and the bias cell starting from a 50 ns supply
ramp at all four process and temperature corners and typical.

## Known limits

- The bias current follows the resistor corner and the MOS corner: 41 to 68 uA over the corners.
  A block that needs a tighter current must trim for it.
- The converter's duty sits between 48.5% and 51.5% at 1.6 GHz. The corrector takes it from there.
- The buffer and converter together take 2.2 mW at 1.6 GHz, of which 1.15 mW is the tile load itself.
- Nothing here has been run with mismatch.
