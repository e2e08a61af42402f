# Whole-top operating point and ring start

The loop bench puts every analog block together in `rufous_tick_analog`, and its first fit run
asks ngspice for an operating point of the whole top. At typical it first failed: gmin stepping,
source stepping and the transient fallback all stopped with "timestep too small", and a plain `op`
had not finished after 300 s.

Two things were needed at typical. With `.option rshunt=1e10` the top with the first-cut cells
converged in 14 s. With the later cells the operating point hung again, although the top without
the detector and the top without the divider each converged in about 12 s. Without the detector fb
settled at 1.2 V, so the interaction lies between the divider's output state and the detector's
input latches. A `.nodeset v(fb)=0` gave the whole top an operating point in 20 s.

## Slow and fast

With those two settings the whole top still had no operating point at slow (ss, 125 C, 1.14 V and
1.71 V) or fast (ff, -40 C, 1.26 V and 1.89 V). Every failure ends at the same device, the npn of
the DCO's swing replica (`xtop.xdco.xrep.xq1`), after the solution has already become NaN at every
node, so that device is where the solver gives up, not the cause. We ran the operating point alone
(the fit deck with `op`, cells of the sign-off netlist) on reduced tops:

| Deck | Slow | Fast |
|---|---|---|
| whole top, rshunt 10 GOhm, nodeset fb | fails | fails |
| whole top, no shunt or with 10 GOhm, no nodeset | transient fallback unfinished after 2 minutes | not run |
| whole top, rshunt 10 GOhm, `.ic v(fb)=0` instead of the nodeset | fails | fails |
| whole top, npn self-heating off in a copy of the model (investigation only) | fails | not run |
| top without the detector, rshunt 10 GOhm | converges, fb at 0.80 V | |
| top without the divider, rshunt 10 GOhm | converges | |
| DCO alone, as in the DCO bench | converges | |
| whole top, rshunt 100 MOhm, nodeset fb | converges | fails |
| top without the detector, rshunt 100 MOhm | | fails |
| top without the divider, rshunt 100 MOhm | | converges |
| whole top, nodesets of every node from the top without the divider | | fails |
| whole top from zero supplies ramped over 5 ns | converges, but the bias cell has not started 15 ns later and the ring stays at the rail | same |

At slow the divider's output sits at 0.80 V at the operating point, in the middle of the detector's
input swing, and the 10 GOhm shunt is too weak to help the solver past it. The bench now uses a
100 MOhm shunt, which converges at slow and draws at most 19 nA from a node (the divider bench uses
the same value). The fit, preset fit and transistor run all use it.

At fast the whole top has no operating point even with the detector removed, and converges as soon
as the divider block (`divider`: its CML 2/3 cell, converter, TSPC cells and retiming flop) is taken
out, with the CML /2 and the rest of the output path left in. The divider bench reports a start-up
stall at fast in the same block. The cause therefore lies inside the divider at fast and is not
fixed on the bench side. A real supply ramp would reach an operating point, but the bias cell's
start-up takes longer than a whole-top run can afford (the output-path bench ramps over 5 us), so a
ramped start is not a fix either.

Those runs used the transistor run's early deck. With the /2's latches decided by `.ic` (see the
divider's note on its start-up stall), the fit decks converge at fast. The transistor run's deck
then still failed, because its reference stood high at the operating point. That is traced and fixed
in the note on the transistor run's operating point at fast.

With the 100 MOhm shunt the loop bench at slow gets past the operating point and then stops in its
band fit: the CMOS output toggles in the windows of bands 0 to 3 (code 256) and stops in the
window of band 4 (from 17 ns). A probe of the same deck shows the DCO's differential swing falling
from 0.33 to 0.40 V peak to peak in bands 0 to 3 to 0.24 to 0.27 V in band 4, and the /2's from
about 0.46 V to 0.34 V. That matches the DCO's slow-corner note (swing reference at 0.21 V, /2 designed
for 0.3 V), so the loop has no figure at slow until the DCO's swing is fixed in its cells. The fit
now names the band and code whose window has no output edges.

## Ring start

At the operating point the differential ring is balanced, and a noiseless transient never leaves
that point. Holding the DCO outputs apart with `.ic` made the operating point fail, and `uic` with
ramped supplies left the ring stuck near 1.75 V. The top therefore brings the DCO outputs out as
ports `dco_p` and `dco_n`, and the bench kicks `dco_p` with a 200 uA, 50 ps current pulse, as the
DCO bench does.

## Without the node shunt

The 100 MOhm shunt pulled the DCO's filtered static line 20 mV low (see the note on the DCO's second
cut), so the loop decks (`loop_transistor.sp`, `loop_retarget.sp`) no longer carry it. Taking it out
showed what it had been covering:

| Deck (hand runs of the transistor deck's operating point) | Typical | Slow | Fast |
|---|---|---|---|
| no shunt, the start values above | fails | not run | not run |
| with `.ic` on the divider's TSPC cells and retiming flop and the SAFFs' output latches | fails | converges (fb high) | not run |
| the same, retiming flop set so that fb starts low, CML cell of the divider decided | fails | not run | fails |
| the same with every node of the top from the old deck's operating point at typical as `.nodeset` | converges | | |
| the same with the DCO's and the bias's nodes only | fails | | |
| the same with the divider's, the /2's and the detector's nodes only | converges | converges | converges |

The bench latch's capacitor (`held`) had no DC path at all and got `.ic v(held)=0`. The decks now
carry the decided `.ic` lines and a `.nodeset` for every node of the divider, the /2 and the
detector, taken from the whole top's operating point at typical with the old shunt (band 5,
code 377, N = 16, keeper code 7). No start value sits on a DCO node, and nothing loads the static
line. Which of those nodes the solver really needs was not narrowed down further, and the set is
fragile: the same values rounded to four digits, without the nodes that carry an `.ic`, failed at
typical. The deck also finds its operating point at each corner's N = 16 lock point from bench dco with
the keeper code that calibration picked there (band 6, code 149.9, keeper code 8 at typical; band 7,
code 440.8, keeper code 11 at slow; band 3, code 446.9, keeper code 7 at fast; hand runs on commit
5730a5a). The loop bench itself was not run.

`loop_retarget.sp` (make retarget-run, outside CI) carries the same lines and still has no operating
point at typical, with its own keeper code 9 and with keeper code 7 (hand runs). Its restart run is
therefore not possible on this deck until that is traced.

### Typical in the first clean-clone CI run on the cut

In the clean-clone CI run of commit 7b731c6 the transistor run at typical (band 6, code 156.19,
keeper code 8) had no operating point: dynamic and true gmin stepping, source stepping and the
transient op all failed, the last at the replica's npn, after 217 s. The preset fit of the same
deck at code 154 had found its operating point through the transient op. Slow and fast found theirs.
A plain `op` of the preset fit deck fails as well (hand run). An `op` analysis does not use the `.ic`
lines that decide the register banks, the divider and the /2, while a transient's operating point
does, which is the likely difference.

The bench therefore catches a transistor run that fails on its operating point and runs it again
with a `.nodeset` on every node that the deck does not set with `.ic`, taken from the preset fit's own
deck as it ran (code 154 at typical) and written by ngspice (`wrnodev`) 2 ps into a transient
of that deck. By hand on the decks of that CI run at typical, the preset deck's short transient
took about 60 s, and the transistor deck then found its operating point by source stepping in
110 s. A run that converges from the deck's own start values is not changed. No element is added,
so nothing loads a node.

A first version rebuilt the preset fit deck at the even code below the preset (156 at typical), and
that deck's short transient failed on its operating point as well (bench loop at typical by
`signoff sim` on commit aac17fe), so the bench now reruns the preset fit's own deck file.
