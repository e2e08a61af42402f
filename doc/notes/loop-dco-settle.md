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

## Where it settles

A second run of the same deck recorded the DCO's internal nodes (1 ns means at the times given).

| Node | 5 ns | 10 ns | 20 ns | 45 ns | 59 ns |
|---|---|---|---|---|---|
| DAC output `vtail` (V) | 0.5229 | 0.5243 | 0.5246 | 0.5248 | 0.5248 |
| replica output `vpl` (V) | 0.9853 | 0.9833 | 0.9826 | 0.9824 | 0.9824 |
| bottom plate `cbn` of stage 1's band capacitor, switch off (V) | -0.0463 | -0.0463 | -0.0453 | -0.0545 | -0.0540 |

`vtail` and `vpl` move the right way for a faster ring and settle within about 10 ns, not the
0.9 ns the replica's design note expects after a step. They match the early part of the creep.
From 15 ns on they hold within 0.3 mV while the output still rises by 0.17%, and over the same
time the bottom plate of the switched-off band capacitor (band 5 turns `capon` off) drifts by
8 mV. That node is held only by the off switch's junction, so its level, and with it the
capacitance the stage sees, settles slowly. This is a likely cause of the late creep, not a proven
one. Both lie inside the DCO's cells.

Toggling the code does not add to it. The same deck at code 380, band 5, gave 1.59625 GHz held and
1.59656 GHz toggling between 380 and 381 on alternate 10 ns cycles (mean from 21 to 41 ns), half a
code apart as expected (0.67 MHz a code).

## What the loop bench does with it

The lock point is now fitted with the transistor run's own deck: the whole top with the logic in
d_cosim held in reset, the same 10 ns reference and operating point, the code reaching the bank
through the logic and its kit buffers, and the code toggling between two neighbours at every falling
edge of the reference, as the modulator does at a fraction of 1/2. The run measures from 26 to 46 ns,
the first two cycles of the transistor run's loop. The first version ran two such runs side by side,
eight codes apart. At typical this put the lock point at code 377.2, 13.7 codes (0.57%) below a
coarse fit's estimate of 390.9 from 6 ns windows, and the transistor run started 4.2 ps late and
stayed within 12 ps of lock in all 12 cycles.

The bench now runs one such run at the lock code that the model bench's DCO table gives, and moves
the preset from the measured frequency along the table's step a code. The table is fitted in the
same run of the loop bench, so the second run and the bench's own band scan are no longer needed.

The whole top also runs faster than the DCO alone at the same code: at code 380 in band 5 the
preset fit's line gives 1.6019 GHz against the DCO alone's 1.5966 GHz (0.33%). The whole top
has the kit buffers' clock to the bank, the divider loading the /2 and a 100 MOhm shunt on every
node, which pulls the floating band-capacitor plates towards ground. We have not separated these.

## Not run

The runs with the modulator at fractions 0 and 1/64, with the logic and its buffers toggling while
the code is held, and without the /2 and converter load were not run. The DCO bench measures 3 ns
after each step, so its figures carry part of this creep too.
