# Transistor run's operating point at the fast corner

At the fast corner (ff, 1.26 V and 1.89 V, -40 C) the loop bench's coarse fit ran, but both preset
fit runs stopped before their first time step. Dynamic gmin stepping, true gmin stepping, source
stepping and the transient operating point all failed, and ngspice named the npn of the DCO's swing
replica (`xtop.xdco.xrep.xq1`). By then the solution is NaN at every node, so that device is only
where the solver gives up. The preset fit runs the transistor run's own deck, so the transistor run
had the same fault.

## Cause

The transistor run's reference is a `tanh` of a sine whose phase starts 4 ns into a cycle, so ref
stood high at time 0 while fb was pointed low by its nodeset. The operating point then puts the
detector in the middle of a compare, with the reference edge arrived and fb not, a state the
detector passes through for a few hundred picoseconds and never rests in. The fit decks, whose
reference is a PWL source that starts low, converge at the same corner.

Each probe below ran the first 20 ps of the transient of a copy of a loop bench deck at fast, with
the cells of the loop bench's own run folder. A bare `op` is no probe, because it ignores the `.ic`
that decides the /2's latches, and then the fit deck fails too.

| Deck | Operating point |
|---|---|
| fit deck: band and code low, N = 16 and keeper code 7 from level sources, ref low | converges by dynamic gmin stepping |
| fit deck with n16 low, keeper code 0, or both (as the logic's bridges give before their first event) | converges |
| preset fit deck as the bench wrote it, ref high | fails at `xtop.xdco.xrep.xq1` |
| same, with n16 and the keeper bits held at their presets through the operating point | fails |
| same, with the reference's phase moved half a cycle, so ref is low | converges |
| same, ref high, with the register bank's clock tied low in a copy of the top | fails |
| same, ref high, with the detector's ref input tied low in a copy of the top | converges |
| same, ref high until 3 ns replaced by low, the edges unchanged | converges; the bank captures the preset at 6 ns as before |

The logic's bridges do give 0 on every bit at the operating point, before the d_cosim instance's
first output event 200 ps in (N = 8 and keeper code 0 for those 200 ps). That is not the cause: the
fit deck converges with the same levels.

## Fix

The bench holds its reference low until 3 ns, inside the low phase that runs from 1 ns to the first
rising edge at 6 ns, so no edge moves and the operating point sees ref low, as every other bench of
the detector does. The fix is in the bench's start, not in the circuit. We did not trace whether
the detector has a DC solution with ref high and fb low at fast, or whether Newton only fails to
find it.

With the fix the fast corner runs through the preset fit, the settling run and the transistor run
(bench loop at fast, schematic, with the corner's keeper code 6).
