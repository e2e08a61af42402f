# DCO

The DCO is a four-stage differential ring of npn13G2 CML stages on vdd_cml, with a fifth stage as
an output buffer into the CML /2. Its frequency follows the tail current, because the stage loads
are PMOS triode devices whose gate (vpl) is set by a replica so that a stage at full current drops
a fixed swing. The tail current is a fixed base plus a 9-bit binary DAC, and three band bits pick
the current range and the load capacitance. Band and code reach the DAC through one bank of kit
flip-flops clocked by the reference, so every bit changes on the same edge.

## Cells

| Cell | Ports, in order | Contents |
|---|---|---|
| dco_stage | inp inn outp outn vtail vpl capon vdd_cml vss | npn pair, lv_nmos tail, two PMOS triode loads, band capacitor (cap_cmim and lv_nmos switch to vss) and a fixed cap_cmim on each output |
| dco_replica | vtail vbn vpl vdd_cml vss | half stage fully switched, common-gate PMOS amplifier that holds the replica drain at vdd_cml minus the swing, rppd reference |
| dco_dac | ibias seg0 seg1 q0 ... q8 qn0 ... qn8 vtail vdd vdd_cml vss | 50 uA bias diode, base source and nine binary hv_nmos sources with steering switches, PMOS summing mirror, tail diode with two switched segments |
| dco (spice/dco.sp) | vdd vdd_cml vss ibias clk band0 band1 band2 code0 ... code8 outp outn | register bank of twelve sg13g2_dfrbp_1, DAC, replica, four ring stages and the buffer |

band0, band1 and code are 1.2 V CMOS levels. Every switch that they drive sits at vss (the band
capacitor switches, the segment switches and the DAC steering pairs, whose dump side goes to vdd),
so no level shifter is needed. The flip-flops' Q_N drives the band switches, so a band bit at 0
adds the capacitor or the segment, and band 0 is the slowest.

## Tuning

f goes roughly as I / (swing x C). The DAC adds about 40% to the base current, which gives about 25%
of frequency, because f grows only as about I to the power 0.66 (the npn pair's own charge grows
with current). band2 switches the
load capacitor (a factor of about 1.8 in frequency), and band0 and band1 switch diode segments that
divide the stage current by 1.28, 1.64 or both (1.92). The frequency is the product of the two domains,
so the eight bands step by 10% to 19%. A single capacitor domain would leave steps of up to 27%
(see dco-band-weights.md).

The stage tail is four times the DAC's tail diode, so a stage draws up to 0.5 mA. The swing is 0.4 V. The replica is a
half stage, so it draws half that. The swing reference is an rppd resistor from vdd_cml carrying a
copy of the DAC's unit bias, and a matched PMOS diode cancels the amplifier's VSG, so the replica
drain sits at the reference. The amplifier current is returned to the replica drain by a PMOS
make-up source, so the replica load carries the tail current only.

The ring itself swings only about half of the replica's DC swing, because the stages never settle
within a half period. That was too little for cml_divide2, which then ran 1:1 at the low bands, so
the buffer stage restores a full CML swing for the /2.

## Bench

`benches/dco.py` runs two decks at the corner:

- a sweep that walks every band through codes 0, 256 and 511 on one transient, with a clock edge
  into the register bank for each slot, 3 ns of settling and about two output periods measured at
  the /2 output (rising and falling crossings of the differential output);
- a carry deck with three copies of the DCO on one clock: copy a steps from 255 to 256 at one edge
  and back at the next, while b and c hold 255 and 256.

The DCO is loaded by the real cml_divide2, that by cml_to_cmos and that by a kit inverter, and
biased by the real bias_cell. Bits come from PWL sources with 40 ps edges through sg13g2_buf_1.

The carry kick is the phase of copy a minus copy b, against an ideal step that changes the
frequency from f255 to f256 exactly at the clock edge. It is measured at the next clock edge, so it
holds both a glitch through a wrong code and the DAC and replica settling lag. The bench uses a
4 ns clock, shorter than the reference, which leaves less time to settle and so overstates the kick.

The fine gain (dco_kdco_ppm_0g8, dco_kdco_ppm_1g6) is the slope between the two sweep codes
around the lock point, in ppm of the target frequency per code.

## Results

From `signoff sim signoff/rufous_tick.toml dco --corner ...` on the schematics with wire loads.
The slow corner gave no figures (see dco-slow-corner.md).

| Figure | Typical | Fast | Limit |
|---|---|---|---|
| out_min_ghz (band 0, code 0) | 0.673 | 0.834 (missed) | at most 0.8 |
| out_max_ghz (band 7, code 511) | 2.290 | 2.765 | at least 1.6 |
| band_overlap_pct, pairs 0-1 to 6-7 | 53.9, 26.6, 28.3, 37.9, 53.3, 25.7, 26.6 | 54.0, 25.5, 25.2, 23.7, 50.8, 24.5, 23.7 | at least 20 |
| code_margin | 122 (N = 8 in band 0 at code 375, N = 16 in band 5 at code 389) | missed: 0.8 GHz lies below band 0, printed as -1e9 | at least 32 |
| carry_kick_ps | 7.06 (up step 1.15, down step -7.06) | 4.50 | at most 5 |
| dco_kdco_ppm_0g8 | 419 | 466 | |
| dco_kdco_ppm_1g6 | 371 | 420 | |
| dco_carry_step_ppm | 1402 (overstated, see dco-carry-kick.md) | 1310 | |

At the fast corner (ff, 1.26 V and 1.89 V, -40 C) the whole range moves up by about 22%, so
band 0 no longer reaches 0.8 GHz. The typical range should move down by about 10% (more fixed
load capacitance) and widen at the bottom, and the DAC should get back the range that the
change to unit fingers took (base of about 950 units instead of 1065), which also widens the
overlaps.

The tuning curves are in doc/plots/dco_tuning.png (tools/plot_dco.py on the bench's
dco_tuning.csv). One typical run takes about 13 minutes of one core: 9 for the sweep and 4 for the
carry deck, against the 3 minutes that the plan allows. The fast run took 18 minutes.
