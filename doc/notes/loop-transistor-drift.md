# Transistor run does not start in lock

In the sign-off run of commit 896a867 at typical, the loop bench's fit put the lock point of
1.6 GHz at code 397.35 in band 5 (fine fit at codes 372, 396 and 420: 1.5752, 1.6017 and
1.6194 GHz). The transistor run started from that code, held fb's time at 15.75 ns and moved the
reference onto it 50 ps early. The first compared edge 10 ns later already saw fb 23 ps early,
and fb then came 45 to 60 ps earlier every cycle, to 559 ps early after eleven cycles. The
detector was saturated from the second cycle, so the filter applied its fixed 4 codes (about
0.23% of frequency) with the integral held. The DCO in the transistor run therefore ran about
0.5% above the fit's prediction at the same code, roughly five codes.

## Cause

The old fit measured each code 3.5 to 5.9 ns after a band or code step, while the DCO's frequency
keeps rising for tens of nanoseconds after the ring starts (0.45% from 5 ns to 60 ns at a held code,
see the note on the DCO's creep after start). The fit therefore saw the DCO slower than the
transistor run did, and put the lock code too high.

## Preset fit under the loop's conditions

The bench now fits the lock point with the transistor run's own deck, held in reset, at two even
codes eight apart, each toggling with its neighbour on alternate reference cycles. The first form of
that fit (run 1 below) used its own deck, with a PWL reference whose first edge came at 1 ns and
which was low at the operating point, and measured from 21 to 41 ns.

| Run | Commit | Preset fit | Lock code | Transistor run |
|---|---|---|---|---|
| 1, typical | f45d8ce | 386.5: 1.60447 GHz, 394.5: 1.60982 GHz | 379.80 | fb 6.2 ps early at the first compared edge, then 8 to 12 ps earlier each cycle to 54 ps, recovering to 29 ps by the tenth cycle |
| 2, typical | a217824 | 386.5: 1.60620 GHz, 394.5: 1.61155 GHz | 377.22 | fb 4.2 ps late at the first compared edge, then within 12 ps in all 12 compared cycles |
| 3, typical | ea76c0c | same as run 2 | 377.22 | same as run 2 |

In run 1 the DCO held at code 379 before release ran at 1.6019 GHz (fb period 9.988 ns), 2.4 MHz
(0.15%, about 3.6 codes) above the fitted line, although the preset fit measured later in the
creep. The DCO alone (the DCO bench's load, band 5, 21 to 41 ns) gave 1.59625 GHz held at 380 and
1.59656 GHz toggling between 380 and 381, exactly half a code apart, so the toggling is not the
cause. The remaining difference between the two whole-top decks was their reference (level and
first edge) and so the register bank's state at the operating point and before its first capture.
The preset fit now runs the transistor run's own deck, reference included, and measures from 26 to
46 ns, the first two cycles of the transistor run's loop. In run 2 it put the lock point 2.6 codes
lower than run 1 did, and the transistor run started and stayed in lock. Its fb still drifts early
by about 2 ps a cycle over the last six cycles, the tail of the creep, which the loop follows.

The count (16 output periods in every fb period) and the sign of the correction were right in
every cycle of every run.
