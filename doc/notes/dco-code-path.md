# DCO: code step settling

A code step must reach the ring as a clean step, settling within 0.7 ns with no excursion beyond
one code. The excursion at the carry is now about one code, but the step still takes about 2.5 ns
to settle. This note records the runs that located the delay.

## What a step looks like

The deck is a copy of benches/dco_carry.sp in which copy a steps from code 256 to 288 (bit 5
alone) at the clock edge at 5 ns and back at 9 ns, against copies held at 256 and 288 (hand run,
typical, band 6, the design with the cascoded DAC). The table gives copy a's frequency over the held
copy at 256, per output period, as a share of the 32-code step (1.68%). The register bank's Q
crosses half supply at 5.41 ns.

| End of the output period (ns) | 5.99 | 6.58 | 7.18 | 7.77 | 8.36 | 8.94 |
|---|---|---|---|---|---|---|
| share of the step | 0.02 | 0.21 | 0.63 | 0.87 | 0.94 | 0.97 |

A step of 32 codes settles without overshoot, but only 63% of it has arrived about 1.5 ns after Q
and 90% after about 2.5 ns. The 255 to 256 carry in the carry deck shows the same lag and a peak of
about two codes before it settles to one (575 ppm, see the carry-kick note), so what is left of the
carry's excursion is about one code.

## Where the time goes

The same run recorded the DAC's summing node (isum), the tail bias (vtail) and the load gate from
the swing replica (vpl) of both copies. Their difference, averaged over one ring period and given as
a share of its final value (isum 4.8 mV, vtail 2.5 mV, vpl 4.9 mV), is:

| Time (ns) | 5.6 | 5.8 | 6.0 | 6.2 | 6.4 | 6.6 | 7.0 | 7.4 | 7.8 |
|---|---|---|---|---|---|---|---|---|---|
| isum | 0.23 | 0.60 | 0.76 | 0.83 | 0.88 | 0.90 | 0.93 | 0.95 | 0.97 |
| vtail | -0.01 | 0.16 | 0.38 | 0.56 | 0.69 | 0.78 | 0.88 | 0.93 | 0.97 |
| vpl | -0.01 | 0.03 | 0.15 | 0.31 | 0.48 | 0.62 | 0.81 | 0.91 | 0.96 |

The delay is spread over three lags in a row. isum follows Q within about 0.5 ns for three
quarters of the step and then creeps. vtail lags isum by 0.3 to 0.4 ns, because the tail diode, a
fifth of a stage tail, drives five stage tails and the replica tail (110 um of gate). vpl lags vtail
by another 0.3 to 0.5 ns, the swing replica's loop. The ring's frequency follows vpl, since a stage
with a fixed load keeps its RC when only its current changes.

## Tried and not kept

| Change | Share of the step in the second and third output periods after Q | Outcome |
|---|---|---|
| none | 0.21, 0.63 | |
| replica at four times its current (tail 40 um, load 16 um, npn Nx = 2) | 0.33, 0.73 | about 0.1 ns faster, 0.75 mA more |
| cascode on the base source, so isum no longer moves its drain | 0.30, 0.70 | isum's creep smaller (0.96 against 0.93 at 7 ns), the ring no faster |

## Not fixed

The step takes about 1.5 ns to reach 63% and 2.5 ns to reach 90%, against 0.7 ns. Meeting 0.7 ns
needs the tail diode and the replica loop both about three times faster at once (more current in
the tail diode with a smaller ratio to the stage tails, or a buffer on vtail, and more gm in the
replica), which changes the DAC's current, the swing reference and the power, so it was not tried
in this cut. The carry kick meets its row at every corner (see the carry-kick note).

## The slow tail

After the first 90% the step keeps creeping for tens of ns. Hand runs of the three-code band deck
(typical, band 6, the register bank stepping every 14 ns from code 0 to 256 to 511, and in a second
run from 511 to 256 to 0) counted the ring over 1 ns windows:

| Time after the clock edge (ns) | 3 | 5 | 8 | 13 |
|---|---|---|---|---|
| 0 to 256, output frequency (GHz) | 1.6627 | 1.6691 | 1.6728 | 1.6752 |
| 256 to 511 | 1.8869 | 1.8924 | 1.8957 | 1.8980 |
| 511 to 256 | 1.6902 | 1.6841 | 1.6810 | |
| 256 to 0 | 1.4537 | 1.4462 | 1.4416 | |

A bank that starts at code 511 gives 1.9000 GHz from 2 ns on, flat to 0.01%, and one that starts at
code 0 gives 1.4360 GHz. So 13 ns after a 256-code step the ring is still 0.1% from its settled
frequency, and the tail is the same up and down. The operating point leaves every flip-flop of the
bank at 0, so every deck whose bank loads its code at the first clock edge sees this tail: the old
band sweep read its slots a few codes behind the settled curve, the point decks read 0.7% low (see
the range note), and the jitter bench's ring kept speeding up for tens of ns (see the ring-settling
note). The dco and jitter benches now preset the bank to its band and code in the operating point,
which is why their readings no longer depend on the code path's lag. The tail itself is a property
of the DAC and is not traced.

## In the model

The model bench now reads the same settling from its own DCO walk, as the phase that each code step
loses against an instant step: 1.69 to 1.80 ns at typical and 2.20 to 2.32 ns at slow over steps of
60 to 280 codes (bench model, schematic, commits ca1f3b9 and a11570a). Dead time and lag together,
that matches the table above. The model's DCO follows every code through a first-order lag of that
time constant, and with it the model's loop peaks near 13 MHz at slow (see the note on the model's
bandwidth).

## On the second cut

The second cut drives its code tails from a code diode that carries only the code current, and its
DAC switches now sit behind kit buffers (see the note on the second cut). A hand run of a copy of
benches/dco_carry.sp in which copy a steps from code 256 to 288 (bit 5) at the clock edge and
back 12 ns later, against copies held at 256 and 288 (typical, band 6, commit ae8d834, schematic,
the step 1.52% of frequency), gives copy a's frequency over the copy at 256 per output period:

| End of the output period after the clock edge (ns) | 1.36 | 1.95 | 2.54 | 3.13 | 3.72 | 4.30 | 4.89 | 5.47 | 6.06 |
|---|---|---|---|---|---|---|---|---|---|
| share of the step | 0.08 | 0.20 | 0.45 | 0.67 | 0.81 | 0.89 | 0.94 | 0.96 | 0.98 |

The step reaches 63% about 3.0 ns and 90% about 4.4 ns after the clock edge, against 2.6 and 3.9 ns
on commit 245a154 and 1.5 and 2.5 ns after Q on the first cut. Part of the difference is the kit
buffers (one more gate between the bank and the switches), and the 245a154 run read copies whose
vpl was still settling. The 0.7 ns is not met. The model's time constant has not been refitted on
this cut here; bench model fits it from its own walk.

## With the wide replica

The replica eight half stages wide (see the note on DCO flicker) has eight times the load's gm on
the same vpl, so its loop moves vpl faster, even though vtail now drives four more stages' worth of
code tails. The same hand run of a copy of benches/dco_carry.sp (256 to 288 at band 6, typical,
schematic, on the cells of commit 084574d, the step 1.52% of frequency) gives:

| End of the output period after the clock edge (ns) | 1.37 | 1.96 | 2.55 | 3.14 | 3.73 | 4.32 | 4.91 |
|---|---|---|---|---|---|---|---|
| share of the step | 0.10 | 0.44 | 0.75 | 0.90 | 0.95 | 0.97 | 0.98 |

The step reaches 63% about 2.3 ns and 90% about 3.1 ns after the clock edge, against 3.0 and 4.4 ns
before. The 0.7 ns is still not met.
