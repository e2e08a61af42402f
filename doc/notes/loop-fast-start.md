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

The bench holds its reference low until 3 ns, inside its first low phase (1 to 6 ns). The operating
point then sees ref low, as in the detector's own benches, and every rising edge stays where it was.
Only the first high phase (0 to 1 ns) goes. The fix is in the bench's start, not in the circuit. We did not trace whether
the detector has a DC solution with ref high and fb low at fast, or whether Newton only fails to
find it.

With the fix the whole bench runs at fast (bench loop, commit eb71473, keeper code 6): lock_cycles
46 and start_error_ps 56.5 in the settling run, and count_errors 0, sign_errors 0,
period_jitter_pp_ps 1.75 and 17.6 mW in the transistor run, which starts 41.9 ps late and stays
within 20 ps from its fourth cycle on.

## Effect at typical

The start also changes what the register bank holds before its first capture at 6 ns. With ref
high at the operating point the bank's masters held their state and Newton put every bit at 1, so
the DCO ran at band 7, code 511 for the first 6 ns. With ref low the masters follow the logic's
bridges, which give 0 before their first event, and the slaves hold band 0, code 0 (both read from
the first time point of the preset fit deck at typical, code 224). The DCO's slow creep after a
start or a large step remembers this. At typical the preset fit at code 224.5 read 1.59709 GHz
against 1.59806 GHz with the old start (a hand run of the old deck), about one code, and the
transistor run now begins 28.3 ps late, against a target of 15 ps.

| Figure, typical | CI run of 29afa71 (old start) | bench loop, commit eb71473 |
|---|---|---|
| start_error_ps (settling run) | 54.8 | 55.37 |
| lock_cycles (settling run) | 47 | 47 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| period_jitter_pp_ps (in-lock cycles) | 2.22 | 3.76 |
| power_mw | 10.99 | 11.00 |
| transistor run, first error | | 28.3 ps, then 31.0, 17.7, -10.7, -35.9, -43.9, -40.8, -29.7, 0.2, -4.6, -8.1 |

Every row stays met, but the transistor run no longer stays within 20 ps of lock: it is out of the
window for four cycles after pulling in its start error. The move of the bench's decks into
`benches/loop_*.sp` changed no waveform (fit, preset fit and settling decks run side by side with
the Python-written ones over their first 5 to 60 ns gave equal results).

## Register bank started at the preset

The transistor deck now sets the register bank's slaves (`net5`, which is Q, and its feedback node
`net2` in each of the twelve `sg13g2_dfrbp_1` cells) to the preset band and integer code by `.ic`.
The operating point then holds them there, the DCO runs at the preset code from time 0, and the
bank's first capture at 6 ns finds the same value at its inputs. The circuit is unchanged, and the
masters still follow the logic's bridges with ref low. The operating point log of the preset fit
at typical shows band 6 and code 224 in the slaves. The preset fit, which runs the same deck, starts
the same way.

| Figure, typical | bench loop, commit eb71473 (bank at band 0, code 0) | bench loop, commit 2a5d759 (bank at the preset) |
|---|---|---|
| preset fit at code 224.5 | 1.59709 GHz | 1.59724 GHz |
| lock code | | 227.53 (0.910 MHz a code) |
| transistor run, first error | 28.3 ps | 10.5 ps |
| transistor run, largest error | 43.9 ps | 14.5 ps (last cycle) |
| transistor run, cycles outside 20 ps | 0, 1 and 4 to 7 | none of 12 |

| Figure, fast | bench loop, commit eb71473 | bench loop, commit 2a5d759 |
|---|---|---|
| transistor run, first error | 41.9 ps | 14.3 ps |
| transistor run, largest error | 49.0 ps | 25.3 ps (cycle 2) |
| transistor run, cycles outside 20 ps | 0 to 2 | 1 and 2 |

At typical the run now starts 10.5 ps late against its 15 ps target, and its error grows by only
2.1 ps in the first cycle, about 0.4 code of frequency. It stays within 20 ps in all 12 compared
cycles. Its error still moves about 3.2 ps a cycle earlier from the fifth cycle on and ends at
-14.5 ps, because the loop settles onto the detector's own zero, which lies about 12 ps early of
the bench's crossings (the note on model agreement on the phase step). Whether it turns inside
the window is not seen in the 12 cycles that were run.

At fast the run starts 14.3 ps late but is still not within the window in every cycle. Its error
grows by 7.0 ps and then 3.9 ps in its first two cycles (the DCO 1.5 codes slow at 4.73 ps a code a
cycle), reaches 25.3 ps, and the loop, saturated for two cycles, swings to -13.7 ps before it
settles to -1.5 ps by cycle 11. This part is not fixed and its cause was not traced. The preset
fit averages the DCO from 26 to 46 ns, while the run's first cycles follow the release at 28.6 ns,
so a DCO that still creeps there would give such a slow start.
