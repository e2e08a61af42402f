# Detector: keeper bank of switched C-PMOS width

The keeper bank adds C-PMOS width on r in 15 segments. Every segment has its drain on r and its
gate on s at all codes, and a 1.5 um PMOS switch at its source, so r sees the same junctions at
every code and only the current changes. A decoder of kit cells in phase_detector turns the 4-bit
keeper code into a thermometer (seg k is low for code k and above), and both banks share it.

The gain goes roughly as the inverse of the net current on r, so equal steps of width would give
steps of gain that grow towards the top code. The segments are therefore sized from the width sweep
in the generator note, for 2g rising by 10% a code, and they shrink from 0.52 um at code 1 to
0.23 um at code 13. The top three segments take a longer channel instead of a narrower one (see
"Top code steps" below). The 1.4 um base C-PMOS in the generator sets code 0.

| Segment | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Width (um) | 0.52 | 0.49 | 0.47 | 0.43 | 0.41 | 0.39 | 0.36 | 0.34 | 0.32 | 0.28 | 0.27 | 0.25 | 0.23 | 0.23 | 0.20 |
| Length (um) | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.15 | 0.19 | 0.22 |

## Results

The pd_gain bench (schematic detector, 4 ns period, Gear integration, 4 ps step limit) measures 2g
at each code from the output difference of the generators at -12 to +12 ps input. Calibration picks
the code where 2g is nearest tau / 8 ps. These figures come from the runs with the equal tap stages
of "Detector: LSB steps are not uniform".

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2g, typical | 3.06 | 3.37 | 3.72 | 4.12 | 4.57 | 5.07 | 5.64 | 6.29 | 7.04 | 7.90 | 8.82 | 9.92 | 11.21 | 12.55 | 13.99 | 15.45 |
| 2g, slow | 3.26 | 3.61 | 3.99 | 4.42 | 4.89 | 5.42 | 6.02 | 6.69 | 7.46 | 8.34 | 9.26 | 10.33 | 11.53 | 12.81 | 14.23 | 15.61 |
| 2g, fast | 2.56 | 2.82 | 3.11 | 3.44 | 3.80 | 4.22 | 4.71 | 5.26 | 5.90 | 6.64 | 7.47 | 8.50 | 9.72 | 11.00 | 12.39 | 13.83 |

| Corner | tau | tau / 8 ps | Code | Codes left below, above | Largest step between codes | Steps, up side | Steps, down side | Sign flips | Resolve, saturated |
|---|---|---|---|---|---|---|---|---|---|
| typical | 53.1 ps | 6.64 | 7 | 7, 8 | 13.0% (11 to 12) | 8.3, 8.8, 8.8 ps | 8.3, 8.8, 8.8 ps | +1.55, -1.65 ps | 0.76 ns |
| slow | 74.5 ps | 9.31 | 10 | 10, 5 | 11.8% (8 to 9) | 8.0, 8.4, 8.4 ps | 7.9, 8.5, 8.4 ps | +1.55, -1.55 ps | 1.38 ns |
| fast | 38.7 ps | 4.83 | 6 | 6, 9 | 14.4% (11 to 12) | 8.1, 8.5, 9.0 ps | 8.1, 8.5, 9.0 ps | +1.35, -1.45 ps | 0.49 ns |

Thresholds are read at 0.1 ps by the bench's fine runs. The steps between codes are near 10% at
the bottom of the bank, rise to between 11.8% (slow) and 14.4% (fast) around codes 8 to 12, and
fall again at the top. Every corner leaves at least 5 codes at each end. The resolve time at the
calibrated code stays below 2 ns at every corner, in saturation too (a 10 ns period with the later
input 1 and 2 ns behind), and at slow the top code resolves small inputs in 1.64 ns.

The generator itself is unchanged, so the settling of t and s recorded in "Detector: generator with
keepers gated from a follower on t" (typical, code 7) still holds. It was not rerun.

Over 30 mismatch samples at typical and code 7 the pd_offset bench puts the sign flip at most
8.75 ps from zero (sample 21), with a sigma of 2.14 ps. With the earlier delay line the same bench
read 8.25 ps (sample 21, sigma 2.1 ps); the bench reads the flip in steps of 0.5 ps.

## Top code steps

With every segment at 0.13 um length, the last step (14 to 15) raised 2g by 23.6% at fast process,
125 C and 1.14 V, and by 19.4% at the fast corner. The net current on r is smallest at the top of
the bank, so a fixed width there is a large part of it. Hand runs of the pd_gain deck at that
crossing (trap, 5 ps limit, gain runs at each code) tried smaller segments.

| Segments 13, 14, 15 (W/L, um) | 12 to 13 | 13 to 14 | 14 to 15 |
|---|---|---|---|
| 0.23/0.13, 0.23/0.13, 0.20/0.13 | 18.4% | 21.8% | 23.6% |
| 0.21/0.13, 0.185/0.13, 0.16/0.13 | 17.3% | 19.1% | 22.6% |
| 0.21/0.13, 0.165/0.13, 0.15/0.15 | 17.3% | 19.1% | 18.1% |
| 0.21/0.13, 0.23/0.19, 0.20/0.22 | 16.9% (code 12 from the run above) | 14.5% | 13.1% |
| 0.23/0.15, 0.23/0.19, 0.20/0.22 | 15.2% | 14.2% | 12.9% |

Narrowing the segments below about 0.2 um barely changes their current (0.185 and 0.165 um gave the
same 2g at code 14), so the top segments keep their width and take a longer channel. The last row
is the bank now. A sweep of every code at the crossing (hand run of the pd_gain deck's gain runs, Gear, 4 ps
limit) gives these figures with the present bank: tau 48.8 ps, calibrated code 9 with 9 codes below
and 6 above, 2g from 2.33 at code 0 to 14.91 at code 15, and steps between codes of 10.4% at the
bottom rising to 17.1% (11 to 12), then 15.3%, 14.3% and 12.9% for the top three.

## What is not done

The current that discharges r is not referenced to the bias cell. I_C is the difference between the
nand2 pull-down and the keepers, so it still moves with the balance of NMOS against PMOS drive. At
code 7, 2g is 5.26 at fast against 6.29 at typical (16% lower), and at code 6 4.71 against 5.64
(16% lower). Referencing it needs a current from the bias cell in each generator, so a new output of
bias_cell and a bias input on phase_detector and tda_generator. The loop, model, pd_offset and
pd_gain decks instantiate those subcircuits with their present ports, so the change has to go in
with all of them. The corners' codes (6, 7 and 10) fit, and the 5 spare codes above slow are the
margin for that drift. Three attempts at the reference are recorded in "Detector: discharge current
referenced to the bias cell, three attempts", and none is kept.
