# DCO: code step settling

A code step must reach the ring as a clean step, settling within 0.7 ns with no excursion beyond
one code. It does not yet. This note records what the band sweep of the dco bench shows, so that
the next cut starts from figures.

## What a step looks like

The band sweep steps the code by 32 at each clock edge. Reading the /2 output period by period
after an edge (band 3, typical, dco bench with the DAC base at 700 units) gives this, in GHz at
the output:

| Time after the edge (ns) | 0.1 | 0.6 | 1.2 | 1.7 | 2.3 | 2.8 | 3.3 |
|---|---|---|---|---|---|---|---|
| code 96 to 128 | 0.9119 | 0.9123 | 0.9162 | 0.9228 | 0.9286 | 0.9317 | 0.9328 |

The frequency does not move for about 0.8 ns and then settles over about 2 ns. The step from
480 to 511 (bits 0 to 4 rise together) first moves the wrong way by about 0.2% before it rises.

The carry deck gives the carry kick from the same behaviour at the 255 to 256 carry: +2.6 ps on
the up step and -7.8 ps on the down step (band 6, typical, same run), so the stepping copy
overshoots in the direction of each step for 1 to 2 ns.

## Where the time goes

The ring's frequency hardly follows the tail current until the replica has moved vpl, because a
stage with a fixed load resistance keeps its RC when its current changes. So the frequency waits
for the whole chain: flip-flop, steering switches, the PMOS summing mirror (about 70 fF of gate on
the summing diode), the tail diode driving five stage tails and the replica tail (about 300 fF on
vtail, about 0.3 ns at its gm), and then the replica loop. The estimate of the replica loop's own
time constant is about 0.3 ns.

## Not fixed

Not fixed in this cut. The candidates for the next one are a faster replica loop (more amplifier
current, with the VSG-matching diode and the make-up source scaled with it), a smaller vtail
capacitance (shorter tails at the same headroom) and, for the excursion at a carry, matching the
Q and Q_N delays of the register bank at the steering pairs. Filtering vtail would remove the
excursion but lengthen the settling further. Both rows stand in the pending list.
