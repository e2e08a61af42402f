# Detector: LSB steps are not uniform

The pd_gain bench at typical (codes 0, 4, 6, 8 and 11, fb stepped 1 ps a cycle from -30 ps to
+30 ps) shows thresholds that crowd together at the outer taps. Thresholds are the input times
halfway across each output's flip, good to 0.5 ps.

| Code | tau | up0 | up1 | up2 | up3 | Steps, up side | Steps, dn side |
|---|---|---|---|---|---|---|---|
| 0 | 54.1 ps | +1.5 | +6.5 | +11.5 | +14.5 | 5, 5, 3 | 5, 5, 2 |
| 4 | 54.1 ps | +1.5 | +11.5 | +17.5 | +21.5 | 10, 6, 4 | 10, 6, 3 |
| 6 | 54.2 ps | +2.5 | +12.5 | +20.5 | +25.5 | 10, 8, 5 | 9, 9, 5 |
| 8 | 54.2 ps | +2.5 | +13.5 | +22.5 | +27.5 | 11, 9, 5 | 11, 9, 5 |
| 11 | 54.4 ps | +3.5 | +17.5 | +27.5 | beyond 30 | 14, 10 | 14, 10 |

The generator is close to linear while the output difference stays below about 130 ps: a hand run at
code 8 gave 40, 80 and 131 ps of output difference at 8, 16 and 24 ps input. The third tap compares
at 3 tau plus the pre-delay excess, about 176 ps, where the late generator has entered its slow
keeper-limited tail and the gain rises. The first step is also stretched by the pre-delay excess of
about 14 ps, which the low gain near zero turns into the 2.5 ps offset of up0.

A shorter tau would keep all three taps in the linear part. Two inverters already make the 54 ps
tau with a light load, so the next step is one inverter a tap, with the SAFF outputs of the inverted
taps inverted by kit cells in spice/phase_detector.sp, and a pre-delay trimmed to the aperture. That
needs 2g near 3.5, which a larger base load on t gives.

## Other corners

The same bench at the slow and fast corners, without mismatch, gave the rows below. At slow, tau is
75.6 ps and only code 0 keeps all three taps inside 30 ps, so the bank has no gain left above it.

| Corner | Code | tau | Steps, up side | Steps, dn side | up0, dn0 |
|---|---|---|---|---|---|
| slow | 0 | 75.6 ps | 8, 7, 6 | 8, 7, 5 | +2.5, -0.5 |
| slow | 4 | 75.8 ps | 12, 11 | 13, 9, 7 | +3.5, -0.5 |
| fast | 4 | 39.7 ps | 7, 7, 4 | 7, 7, 4 | +1.5, -1.5 |
| fast | 8 | 39.7 ps | 9, 7, 5 | 9, 7, 5 | +2.5, -2.5 |
| fast | 11 | 39.7 ps | 12, 8, 6 | 12, 8, 6 | +2.5, -2.5 |

## Follower generator

With the follower generator and the C-PMOS bank, the output difference stays linear out to the
third tap, and the pd_gain bench gives steps equal within 1 ps at typical, slow and fast (see
"Detector: keeper bank of switched C-PMOS width"). With this generator the bench's 20 ps step limit
put up to 10 ps of noise on the output difference, so an output flipped more than once across the
sweep. A hand run of the same deck with a 5 ps limit gave a smooth 6.5 ps of output difference for
each picosecond of input, and the bench now uses that limit. The rows above were not rerun, so how
much of their crowding was numerical is not known.
