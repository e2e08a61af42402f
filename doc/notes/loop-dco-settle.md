# DCO frequency creeps for tens of nanoseconds after the ring starts

The loop bench's old fit put the lock point at typical about 0.5% below where the transistor run's
DCO ran at the same code. Short runs of the DCO at one code show why: after the ring starts, its
frequency keeps rising for tens of nanoseconds, and the old fit measured it only 3.5 to 5.9 ns after
each band or code step.

## Held code, long settle

The deck is the DCO bench's load (DCO, CML /2, converter, an inverter, the bias cell), with band 5
and code 396 held by ideal levels from time zero, a 10 ns clock for the register bank, the 200 uA
kick at 50 ps, and the /2 output measured in 5 ns windows. Typical corner, 3.125 ps step, the
sign-off netlist of the cells.

| Window (ns) | 5-10 | 10-15 | 15-20 | 20-25 | 25-30 | 30-35 | 40-45 | 55-60 |
|---|---|---|---|---|---|---|---|---|
| /2 output (GHz) | 1.60020 | 1.60411 | 1.60568 | 1.60648 | 1.60687 | 1.60709 | 1.60729 | 1.60738 |

The output rises by 0.45% from the first window to the last, with a time constant of about 7 ns
that then flattens. The old fine fit's middle point (code 396, 1.6017 GHz) lies on the early part of
this curve, and the transistor run's 1.6077 GHz at about code 393 lies at its end, so the held-code
creep accounts for most of the 0.5% of the design review's finding R5.

Self-heating was the first suspect, because the npn13G2 card's thermal time constant (rth times
cth) is about 5 ns at Nx = 1. The same deck with the subcircuit's `selft` set to 0 (a modified copy
of the kit's model file, for this investigation only, which zeroes rth) gave the same frequencies to
five digits, so the creep does not come from self-heating in this model.

## What the loop bench does with it

The lock point is now fitted under the transistor run's own conditions (see the loop bench): the
whole top with the logic in d_cosim held in reset, a 10 ns reference, the code reaching the bank
through the logic and its kit buffers, and the code toggling between two neighbours at every
falling edge of the reference, as the modulator does at a fraction of 1/2. Two such runs side by
side, eight codes apart, measure over the third and fourth reference cycles (21 to 41 ns), after
20 ns of settling. On the curve above the mean of that window is within about 0.03% (half a code)
of the settled value.

## Not run

The runs with the modulator at fractions 0 and 1/64, with the logic and its buffers toggling while
the code is held, and without the /2 and converter load were not run, nor was the creep traced to a
node inside the DCO. Those runs, and the DCO bench's own windows (3 ns after each step), belong to
the DCO's designers.
