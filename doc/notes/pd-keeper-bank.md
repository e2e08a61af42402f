# Detector: keeper bank of switched C-PMOS width

The keeper bank adds C-PMOS width on r in 15 segments. Every segment has its drain on r and its
gate on s at all codes, and a 1.5 um PMOS switch at its source, so r sees the same junctions at
every code and only the current changes. A decoder of kit cells in phase_detector turns the 4-bit
keeper code into a thermometer (seg k is low for code k and above), and both banks share it.

The gain goes roughly as the inverse of the net current on r, so equal steps of width would give
steps of gain that grow towards the top code. The segments are therefore sized from the width sweep
in the generator note, for 2g rising by 10% a code, and they shrink from 0.52 um at code 1 to
0.20 um at code 15. The 1.4 um base C-PMOS in the generator sets code 0.

| Segment | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Width (um) | 0.52 | 0.49 | 0.47 | 0.43 | 0.41 | 0.39 | 0.36 | 0.34 | 0.32 | 0.28 | 0.27 | 0.25 | 0.23 | 0.23 | 0.20 |

## Results

The pd_gain bench (schematic detector, 4 ns period, 5 ps step limit) measures 2g at each code from
the output difference of the generators at -12 to +12 ps input. Calibration picks the code where
2g is nearest tau / 8 ps.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2g, typical | 3.05 | 3.36 | 3.72 | 4.11 | 4.55 | 5.05 | 5.63 | 6.28 | 7.03 | 7.88 | 8.80 | 9.90 | 11.19 | 12.70 | 14.60 | 16.87 |
| 2g, slow | 3.24 | 3.58 | 3.96 | 4.39 | 4.86 | 5.39 | 5.98 | 6.65 | 7.41 | 8.29 | 9.21 | 10.28 | 11.47 | 12.82 | 14.49 | 16.33 |
| 2g, fast | 2.55 | 2.80 | 3.09 | 3.42 | 3.78 | 4.20 | 4.69 | 5.24 | 5.87 | 6.61 | 7.44 | 8.46 | 9.68 | 11.18 | 13.14 | 15.69 |

| Corner | tau | tau / 8 ps | Code | Codes left below, above | Largest step between codes | Steps, up side | Steps, down side | Sign flips | Resolve, saturated |
|---|---|---|---|---|---|---|---|---|---|
| typical | 52.9 ps | 6.62 | 7 | 7, 8 | 15.5% (14 to 15) | 8, 10, 7 ps | 8, 10, 8 ps | +1.5, -1.5 ps | 0.76 ns |
| slow | 74.8 ps | 9.35 | 10 | 10, 5 | 13.1% | 8, 9, 7 ps | 8, 9, 7 ps | +1.5, -1.5 ps | 1.38 ns |
| fast | 38.2 ps | 4.77 | 6 | 6, 9 | 19.4% (14 to 15) | 8, 9, 8 ps | 8, 9, 8 ps | +1.5, -1.5 ps | 0.49 ns |

Thresholds are read at 1 ps resolution, so each step is good to about 1 ps. At slow and fast the
three taps give steps within 2 ps of each other. At typical the middle step reads 10 ps and the
last 7 ps, which is more than 20% apart at this resolution, so the pd_lsb row stays open on it.

Over 30 mismatch samples at typical and code 7 the pd_offset bench puts the sign flip at most
8.25 ps from zero (sample 21), with a sigma of 2.1 ps.

The steps between codes are near 10% in the middle of the bank at every corner, smaller at the
bottom and larger at the top, where the net current on r is smallest. At fast the last step is
19.4%, just inside 20%, and every corner leaves at least 5 codes at each end. The resolve time
at the calibrated code stays below 2 ns at every corner, in saturation too (a 10 ns period with the
later input 1 and 2 ns behind), and at slow the top code resolves small inputs in 1.68 ns.

## What is not done

The current that discharges r is not referenced to the bias cell. I_C is the difference between the
nand2 pull-down and the keepers, so it still moves with the balance of NMOS against PMOS drive; at
fast the same code gives 2g about 17% lower than at typical. The corners' codes (6, 7 and 10) fit,
and the 5 spare codes above slow are the margin for that drift.
