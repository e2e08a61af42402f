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

With the follower generator and the C-PMOS bank, the output difference stays close to linear out to
the third tap. With this generator the bench's 20 ps step limit put up to 10 ps of noise on the
output difference, so an output flipped more than once across the sweep. A hand run of the same
deck with a 5 ps limit gave a smooth 6.5 ps of output difference for each picosecond of input, and
the bench used that limit. The rows above were not rerun, so how much of their crowding was
numerical is not known.

## Tap stages

At 1 ps resolution the pd_gain bench read steps of 8, 10, 7 ps (up) and 8, 10, 8 ps (down) at
typical and code 7, which fails the 20% rule between steps. The bench now also prints the delay of
each tap stage and the output difference ya - yb at each threshold, and it reruns each threshold at
0.1 ps a cycle over 1.4 ps around it. The typical run of the bench before the change (schematic,
code 7, 1 ps sweep) gave these figures.

| Figure | Stage 1 (tap0 to tap1) | Stage 2 | Stage 3 |
|---|---|---|---|
| tap delay | 49.8 ps | 57.9 ps | 50.8 ps |
| output difference between thresholds, up side | 50.1 ps | 61.5 ps | 41.9 ps |
| output difference between thresholds, down side | 50.1 ps | 61.5 ps | 47.8 ps |

The generator is not the cause. Its output difference is 6.4 ps a picosecond near zero and 5.7 at
+-30 ps, so it compresses slightly at the outer taps instead of rising, and the outer steps would
come out longer, not shorter. The uneven steps come from the delay line. Stage 1 is driven by the
16/8 um pre-delay inverter, whose sharp edge makes it some 8 ps faster than stage 2. Stage 3 drives
only its SAFF, with no next stage on tap3, so it is 7 ps faster than stage 2 as well.

The fix gives every stage the same input edge and the same load. The second pre-delay inverter
(the tap0 driver) is now sized as the tap stages, and a dummy stage loads tap3. Every inverter of
the taps is 6/3 um instead of 4/2 um, which brings tau back to about 53 ps at typical, so the
calibrated codes stay where they were. The pre-delay is 0.5 ps shorter (55.5 against 56.0 ps at
typical, hand run at code 7), because the first pre-delay inverter now drives a smaller gate.

After the change the tap delays at the calibrated code are 52.8, 53.3 and 53.2 ps at typical,
74.0, 74.6 and 74.5 ps at slow, and 38.4, 38.8 and 38.8 ps at fast (pd_gain, schematic). The steps
below come from the fine runs at 0.1 ps.

| Corner | Code | Thresholds, up (ps) | Thresholds, down (ps) | Steps, up | Steps, down |
|---|---|---|---|---|---|
| typical | 7 | +1.55, +9.85, +18.65, +27.45 | -1.65, -9.95, -18.75, -27.55 | 8.3, 8.8, 8.8 ps | 8.3, 8.8, 8.8 ps |
| slow | 10 | +1.55, +9.55, +17.95, +26.35 | -1.55, -9.45, -17.95, -26.35 | 8.0, 8.4, 8.4 ps | 7.9, 8.5, 8.4 ps |
| fast | 6 | +1.35, +9.45, +17.95, +26.95 | -1.45, -9.55, -18.05, -27.05 | 8.1, 8.5, 9.0 ps | 8.1, 8.5, 9.0 ps |

Every step lies between 7.9 and 9.0 ps, and at each corner the longest is at most 11% above the
shortest. The first step is the shortest everywhere, by 0.4 to 0.9 ps, because the generator's gain
falls slightly towards the outer taps. The sign flips sit at +-1.35 to 1.65 ps, set by the pre-delay's
excess over the SAFF aperture as before.

These runs use the deck with Gear integration and a 4 ps step limit (see "Detector: pd_gain deck
without an operating point at slow and -40 C"). The same cells with trap and a 5 ps limit gave
8.4, 8.5, 9.0 ps on both sides at typical and 8.1, 8.4, 8.9 ps at fast, so the integration
method moves a step by 0.3 ps at most. The "before" figures in the table above came from that
deck as well.

## Calibrated steps on the small side

In the CI run of commit 5ce969c, the logic's calibration around the model picks keeper code 9 at
typical and fast and 12 at slow (bench pd). The steps at those codes, measured at 0.25 ps on the
schematic, are 6.50 to 7.00 ps at typical, 5.75 to 6.25 ps at fast and 6.25 to 7.00 ps at slow,
against 6.4 to 9.6 ps. Before the divider drove fb through a buf_8 (commit f97d167) calibration
picked code 8 at typical and fast, where fast read 6.50 to 7.25 ps. Every corner lands near the
bottom of the window, about 1 ps under the 8 ps aim, so the model's thresholds at the picked code
are read larger than the transistors give, or the logic rounds toward the more sensitive code. At
fast the fitted thresholds agree with the transistors' at code 9, and the cause lies in the
calibration's phase step and its reading (see "Detector: calibrated steps on the small side").
