# Transistor run does not start in lock

In the sign-off run of commit 896a867 at typical, the loop bench's fit put the lock point of
1.6 GHz at code 397.35 in band 5 (fine fit at codes 372, 396 and 420: 1.5752, 1.6017 and
1.6194 GHz). The transistor run started from that code, held fb's time at 15.75 ns and moved the
reference onto it 50 ps early. The first compared edge 10 ns later already saw fb 23 ps early,
and fb then came 45 to 60 ps earlier every cycle, to 559 ps early after eleven cycles. The
detector was saturated from the second cycle, so the filter applied its fixed 4 codes (about
0.23% of frequency) with the integral held. The DCO in the transistor run therefore runs about
0.5% above the fit's prediction at the same code, roughly five codes.

The count (16 output periods in every fb period) and the sign of the correction were right in
every cycle, and the settling run, whose DCO is the fitted straight line, locked in five cycles
and held 47. The transistor run is not yet evidence of lock on transistors, and its period jitter
(0.42 ps) is not an in-lock figure.

We have not found the cause. The fit and the transistor run use the same top, supplies and
corner. They differ in how the logic side is driven (bench sources against the logic's bridges
through the same kit buffers), in the reference waveform (6 ns windows against 10 ns periods),
and in what the DCO did before the measured window (a band and code step 3.5 ns earlier in the
fit, a steady code for 10 ns in the transistor run). The next step is to measure the transistor
run's own output frequency in the cycles before release and to preset from that, so the run
starts within a code of lock.
