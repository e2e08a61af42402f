# DCO

The second cut (static and code tails, filter, cascodes) is described in dco-second-cut.md; the
sections below describe the first cuts where they differ.

The DCO is a four-stage differential ring of npn13G2 CML stages on vdd_cml, with a fifth stage as
an output buffer into the CML /2. Its frequency follows the tail current, because the stage loads
are PMOS triode devices whose gate (vpl) is set by a replica so that a stage at full current drops
a fixed swing. The tail current is a fixed base plus a 9-bit binary DAC, and three band bits pick
the current range and the load capacitance. Band and code reach the DAC through one bank of kit
flip-flops clocked by the reference, so every bit changes on the same edge.

## Cells

| Cell | Ports, in order | Contents |
|---|---|---|
| dco_stage | inp inn outp outn vtail vstat b0 b1 b01 vcas vpl capon vdd_cml vss fixp fixn | npn pair, cascoded tail of static units on vstat and code units on vtail in a main group and three band segments with gate-charge dummies, two PMOS triode loads, band capacitor (cap_cmim and lv_nmos switch to vss) and a fixed cap_cmim on each output, its bottom plate on fixp or fixn |
| dco_replica | vtail vstat b0 b1 b01 vcas vbn vpl vdd_cml vss | half stage fully switched, with the stage's tail groups at half size, common-gate PMOS amplifier that holds the replica drain at vdd_cml minus the swing, rppd reference carrying a copy of ibias |
| dco_dac | ibias seg0 seg1 q0 ... q8 qn0 ... qn8 vtail vstat b0 b1 b01 vcas vdd vdd_cml vss | 50 uA bias diode, base source into a cascoded static mirror, static diode and its rppd and cap_cmim filter (vstat), nine binary hv_nmos sources, each with an hv_nmos cascode and a steering pair sized with its current, cascoded PMOS summing mirror into the code diode (vtail), band lines b0, b1 and b01, cascode biases |
| dco (spice/dco.sp) | vdd vdd_cml vss ibias clk band0 band1 band2 code0 ... code8 outp outn | register bank of twelve sg13g2_dfrbp_1, DAC, replica, four ring stages and the buffer |

band0, band1 and code are 1.2 V CMOS levels. Every switch that they drive sits at vss (the band
capacitor switches, the segment switches and the DAC steering pairs, whose dump side goes to vdd),
so no level shifter is needed. The flip-flops' Q_N drives the band switches, so a band bit at 0
adds the capacitor or the segment, and band 0 is the slowest.

The ring stages tie fixp and fixn to vss. The buffer ties them to its own outputs and its band
switch off, so its only load is the /2. That keeps its edges fast at the low currents of the low
bands, where cml_divide2 at slow otherwise miscounted.

## Tuning

f goes roughly as I / (swing x C). The swing reference is an rppd resistor (about 10 kOhm)
carrying a fixed fraction of ibias, made of the bias diode's own fingers, so the swing follows
ibias (0.38 V at slow, 0.40 V at typical, 0.45 V at fast) and the stage current over the swing
does not depend on the bias cell. The replica is a half stage, and a matched PMOS diode cancels the
amplifier's VSG, so the replica drain sits at the reference. The amplifier current is returned to
the replica drain by a PMOS make-up source, so the replica load carries the tail current only.

The DAC adds up to 52% to a base of 760 units, which gives about 31% of frequency in each band,
because f grows only as about I to the power 0.65 (the npn pair's own charge grows with current).
The fine gain is then between 0.045% and 0.068% of frequency a code, higher at low codes, so a
lock point near the top of a band sees the lowest. The stage tail is five times the DAC's tail
diode. band2 switches the load capacitor (a factor of about 2), and band0 and band1 switch diode
segments that divide the stage current by 1.39, 1.79 or both (2.18). The frequency is the product
of the two domains, so the eight bands step by 13% to 24% at code 0 (typical). Each domain is
additive, so the step from band 0 to band 1 stays smaller than the others (see
dco-band-weights.md). The sizes and the attempts that led to them are in dco-range.md.

The ring itself swings only about half of the replica's DC swing, because the stages never settle
within a half period. That was too little for cml_divide2, which then ran 1:1 at the low bands, so
the buffer stage restores a full CML swing for the /2.

Each DAC source drains into a cascode of the same unit fingers with its gate on vdd, so every
source sees the same drain voltage and the bits match to within 0.1 LSB at every carry (see
dco-dac-carry.md). The steering and dump switches are as wide as their current from bit 4 up, so a
carry couples a charge into the summing node that follows the code step (see dco-carry-kick.md).

## Bench

`benches/dco.py` sets the parameters of four decks, runs them at the corner, two at a time, and
measures:

| Deck | Runs | What it gives |
|---|---|---|
| benches/dco_band.sp | once for each band at codes 0, 256 and 511, then once at each lock point at the estimated lock code and 16 codes either side | three copies of the DCO, each holding its code: the output frequency of each |
| benches/dco_point.sp | at each lock point's band and code, at the corner and at the four corners of -40 and 125 C by 1.71 and 1.89 V of vdd_cml | the drift of a fixed band and code |
| benches/dco_dac.sp | at codes 0, 127, 128, 255, 256, 383, 384, 511 | the DAC alone at its operating point: the step at each major carry in LSB |
| benches/dco_carry.sp | once, in the band that band search picks for N = 16 | the carry kick |

The band and point decks read a frequency at a static band and code, so they use `dco_held`
(benches/dco_held.sp), the DCO without its register bank, whose outputs come from kit buffers at
fixed levels. Its lines are those of spice/dco.sp (a test keeps them equal). Leaving the twelve
flip-flops out makes a copy about 2.5 times cheaper to simulate and moves the frequency by 0.001%
(band 2, code 226, typical). It also starts the DAC at its code in the operating point. Through the
bank every deck would start at code 0, because the operating point leaves every flip-flop at 0, and
the first clock edge would step the DAC to its code, after which the frequency creeps for tens of
ns (see dco-code-path.md). A held ring is within 0.02% of its settled frequency 3 ns after the
operating point at slow, in band 0 as in band 7 (2 ns is enough at typical), and is read from 3 ns on
for 1.5 output periods of a corner at 0.55 of the guessed frequency (the slow corner runs at
0.61 to 0.74 of it). Each frequency is taken over an even number of the ring's half periods, so
that a duty-cycle error does not bias it (an odd count moved the fine gain at typical by 0.8%). The output frequency is half the ring's, read at the buffer
output that drives the /2.

Lock points take the band whose code-256 frequency is nearest the target, as band search does. A
quadratic in frequency through that band's three readings gives a first code, and the lock deck
then reads that code and 16 codes either side. The lock code is interpolated on those three
readings, and the fine gain (dco_kdco_ppm_0g8, dco_kdco_ppm_1g6) is the slope over the 32 codes, in
ppm of the target a code. If the target falls outside the 32 codes, the deck moves, up to three
times. At typical the first estimate lay within 0.4 codes of the lock code.

Every band and point deck checks the /2. Over the reading window, the mean half period of the /2
output over that of the ring, each over an even number of half periods so that the duty cycle
does not bias it, must lie within 5% of 2. Otherwise the bench fails with the band and code where
the /2 divided by something else.

The carry deck runs three copies of the DCO through the register bank on one clock, copy a stepping
from 255 to 256 at one edge and back at the next, while b and c hold 255 and 256. The kick is the
phase of copy a minus copy b, against an ideal step that changes the frequency from f255 to f256
exactly at the clock edge, measured at the next clock edge, so it holds both a glitch through a wrong
code and the settling lag of the code path. The bench uses a 4 ns clock, shorter than the reference,
which overstates the kick. The run ends one output period after the last edge.

The DCO is loaded by the real cml_divide2, that by cml_to_cmos and that by a kit inverter, and
biased by the real bias_cell. In the carry deck the bits come from sources with 40 ps edges through
sg13g2_buf_1.

| Figure | Meaning |
|---|---|
| out_min_ghz, out_max_ghz | band 0 at code 0, band 7 at code 511 |
| band_overlap_pct | each adjacent pair, as a share of the narrower band |
| code_margin | nearer end of the code range from the N = 8 and N = 16 lock points |
| dco_kdco_ppm_0g8, dco_kdco_ppm_1g6 | fine gain at the lock points |
| dco_dac_carry_step_lsb | DAC step at 127 to 128, 255 to 256 and 383 to 384 |
| dco_drift_codes, drift_reserve_codes | drift at each lock point in codes, and the code margin left after it |
| carry_kick_ps, dco_carry_step_ppm | carry kick and the frequency step at the carry |
| cpu_minutes | CPU time of the bench's ngspice runs |

The band and point decks take 50 time steps a ring cycle at the guessed frequency, at most 10 ps
(8 ps in the point decks). A 25 ps limit saved about a quarter of the band decks' time at slow, but
at fast the transient then lost the replica's npn at the ring's start (timestep too small in band
1), so it was dropped.

One corner takes 8 to 10 minutes of ngspice CPU time and about 6 minutes of wall time (commit
708c021: cpu_minutes 8.89 at typical, 8.47 at slow and 9.55 at fast, with a load average of 7 to 10
on the 8 cores from other runs on the machine). The bench as it stood before spent 185 s of CPU on
each band deck at typical on the same day and at the same load (five of its eight band decks were
run, then it was stopped), so its band decks alone came to about 25 core-minutes a corner, against
the 11 minutes that the whole bench took alone. By that ratio the bench now takes at most about
4 minutes of one core alone. Leaving out the register bank made each copy about 2.5 times cheaper;
three codes a band instead of 18 slots, and held codes that need no settling after a step, saved
the rest. The carry deck, three copies through the register bank, is now the longest run.

## Results

From `signoff sim signoff/rufous_tick.toml dco --corner ...` on the schematics with wire loads, commit
708c021, one run at each corner. The figures of the bench before held codes (CI runs of commits
5ce969c and, at fast, bc60530) are given in brackets where they differ.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| out_min_ghz | 0.501 | 0.354 | 0.751 (0.753) | at most 0.8 |
| out_max_ghz | 2.326 (2.314) | 1.658 (1.642) | 3.407 (3.400) | at least 1.6 |
| band_overlap_pct, worst pair | 29.7 (28.9), pair 6-7 | 34.1 (33.2), pair 6-7 | 25.2 (24.6), pair 6-7 | at least 20 |
| code_margin | 172 (181): N = 8 in band 2 at code 225.7 (230), N = 16 in band 6 at code 172.5 (181) | 74 (54): N = 8 in band 4 at code 117.4 (130), N = 16 in band 7 at code 436.7 (457) | 95 (97): N = 8 in band 0 at code 94.5 (97), N = 16 in band 3 at code 375.4 (377) | at least 32 |
| dco_kdco_ppm_0g8 | 581 (592) | 654 (650) | 647 (639) | |
| dco_kdco_ppm_1g6 | 579 (571) | 496 (495) | 496 (482) | |
| dco_dac_carry_step_lsb (127, 255, 383) | 1.02, 1.07, 1.02 | 1.04, 1.08, 1.03 | 1.01, 1.06, 1.01 | 0.5 to 1.5 |
| dco_drift_codes (N = 8, N = 16) | 427, 467 (422, 476) | 444, 533 (446, 554) | 327, 422 (331, 443) | |
| drift_reserve_codes | -294 (-295) | -458 (-499) | -287 (-309) | at least 0 |
| carry_kick_ps (up, down) | 0.71 (-0.11, -0.71), band 6 | 1.10 (-1.10, -0.87), band 7 | 0.85 (+0.85, +0.33), band 3 | at most 5 |

Every row of the DCO is met at the three corners except drift_reserve (see dco-drift.md). The /2
divides by 2 at every reading of every deck at all three corners (the bench would fail otherwise).

The held codes read the settled curve, where the old sweep read each slot 1.6 ns after a 32-code
step and while the slow tail of all the steps before it was still running (see dco-code-path.md).
The upper ends of the bands therefore come out higher, most at slow, where the code path is slowest
(out_max 1.0% higher, 0.5% at typical), and the lock points fall lower in their bands: 13 and 20
codes at slow, 4 and 9 at typical, 3 and 2 at fast. At slow this widens the code margin from 54 to 74 codes. The drift at
N = 16 there comes out 21 codes smaller (533 against 554), at a lock code 20 codes lower and on
rings that no longer creep after their first load; the two causes were not separated. Together they
move drift_reserve at slow from -499 to -458. The fine gain changes by up to 3% (fast, N = 16),
which moves the drift in codes by the same share. out_min at fast reads 0.3% below
the CI run of commit bc60530; the held ring is flat to 0.02% from 2.7 to 7.4 ns there, so the
difference is not settling, and it has not been traced. The carry kick and the DAC's carry steps
come from the same decks as before and do not change.

The fine gain at the lock points lies between 0.048% and 0.065% of frequency a code. It is lowest
where 1.6 GHz falls high in a band (code 457 of band 7 at slow, code 377 of band 3 at fast),
because the DAC adds 52% to its base, so one code is worth about 1.5 times more at code 0 than at
code 511. The loop filter's KDCO_FS (570 ppm) matches typical at 1.6 GHz.

The DAC's carry steps also hold at the crossings (operating-point runs of benches/dco_dac.sp by
hand): 1.04, 1.09 and 1.04 LSB at slow process and -40 C, and 1.02, 1.09 and 1.02 LSB at fast
process, 125 C and 1.14 V and 1.71 V. The carry deck at slow and -40 C was started by hand and
stopped after 13 minutes without finishing, so the carry kick has no figure at the crossings.

The carry step of the held copies (dco_carry_step_ppm, 594 ppm at typical) comes from copies that
are still settling after their first load through the bank, so it is only a rough figure.

The tuning curves at typical are in doc/plots/dco_tuning.png (tools/plot_dco.py on the bench's
run folder).
