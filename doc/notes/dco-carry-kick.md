# DCO: carry kick

The carry deck of the dco bench steps one copy of the DCO from code 255 to 256 at a clock edge and
back at the next, and compares its phase with copies held at 255 and 256. On the first cut it gave
7.35 ps at typical, 8.26 ps at slow and 5.03 ps at fast, against the specification's 5 ps. The
stepping copy ran faster than its final frequency for about 2 ns after the up step and slower after
the down step, by a few tenths of a percent each time, so each step overshot in its own direction.

## Cause

A hand run of the carry deck at typical, band 6, with the DAC's internal nodes recorded, showed the
cause in the DAC's summing node (isum, the drain of the PMOS summing diode). At the up step isum
dropped by 18 mV for about 100 ps, and at the down step it rose by 5 mV. The steering switches'
gate-to-drain charge lands on isum, and the mirror passes it on to the stage tails. The switches
were not sized with their weights: bits 0 to 5 all had 0.5 um switches, so at the 255 to 256 carry
6 um of falling gates (bits 0 to 7) met 4 um of rising gate (bit 8), where the weights call for
equal widths. The ring turns a short current pulse into a frequency bump that
lasts as long as the swing replica takes to settle (1 to 2 ns), so about 1 fC on isum is worth
several ps.

| After the up step (ns, end of the output period) | 0.5 | 1.2 | 1.8 | 2.4 | 3.0 | 3.6 |
|---|---|---|---|---|---|---|
| first cut, stepping copy against the copy at 255 (ppm) | +396 | +4231 | +5061 | +2827 | +1617 | +1327 |
| switches sized with current, cascoded sources (ppm) | -42 | -288 | +938 | +1140 | +790 | +637 |

The final step is 1258 ppm on the first cut (2.1 LSB, see the note on the DAC carry) and 575 ppm
with the new DAC.

## Fix

Each steering and dump switch is now as wide as its current calls for, from bit 4 up (0.25 um for
bit 4 doubling to 4 um for bit 8), and bits 0 to 3 use the narrowest device (0.15 um). The charge
that a carry couples into isum then follows the code step instead of the number of bits that
switch. The cascodes that now set every source's drain (see the DAC carry note) let the switches
shrink without moving the DAC's weights.

We also tried padding every flip-flop output to the load of bit 8 with MOS capacitors, so that
every bit switches with the same delay. The kick got worse (+0.11 ps up, -1.56 ps down against
-0.31 and -0.84 ps without the padding, same deck), because the slower edges leave both switches
of a pair off for longer, so the padding was left out.

## Figures

| Run | Typical | Slow | Fast |
|---|---|---|---|
| first cut, CI run of 29afa71 (dco bench) | 7.35 | 8.26 | 5.03 |
| switches sized with current, cascoded sources, hand run of the carry deck, band 6 | 0.84 | | |
| design kept, dco bench (up, down) | 0.71 (-0.11, -0.71), band 6 | 1.10 (-1.10, -0.87), band 7 | 0.85 (+0.85, +0.33), band 3 |

The code step still takes about 0.8 ns to reach the ring and overshoots by about one code before it
settles (see the code path note).

## On the second cut

The second cut's summing node no longer carries the static base, so the same skew between bits
moves it several times further. At slow the kick reached 5.75 ps, and the cause turned out to be
timing, not the switches' own charge: the large bits' Q edges lag the small bits' and QN leads Q,
so both codes' current reaches the summing node for a moment. Every switch is now driven by a kit
buffer sized with it. The attempts and the three-corner figures (2.52, 2.38 and 1.80 ps) are in the
note on the second cut.
