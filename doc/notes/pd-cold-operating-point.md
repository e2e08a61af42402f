# Detector: pd_gain deck without an operating point at slow and -40 C

At slow process, -40 C and 1.14 V the pd_gain deck stopped before its transient at keeper codes 8
and 10 ("Transient op failed, timestep too small" after gmin and source stepping). The failed
point printed nan on every node, the input drivers too. A hand run of the same deck at code 8
reproduced it with the cells as they stood before the delay line change.

## Convergence, not a second state

Runs that start from a supply ramp tell a second stable state from a solver failure.

| Hand run of the pd_gain deck (slow, -40 C, 1.14 V, code 8, trap, 5 ps limit) | t, s, r of both generators before the first edge | ya - yb at -6, 0, +6, +12 ps |
|---|---|---|
| earlier cells, vdd ramped from 0 V in 0.5 ns, transient from zero (uic) | 1.140, 0.429, 1.138 V | -44.9, 0.0, 44.9, 88.2 ps |
| present cells, vdd ramped from 0 V in 0.5 ns, transient from zero | 1.140, 0.430, 1.138 V | -44.8, 0.0, 44.8, 88.0 ps |
| present cells, operating point found | | -44.8, 0.0, 44.8, 88.0 ps |

From the supply ramp the earlier cells reach the same point as the new ones, and the outputs from
the second cycle on are those of the run that found its operating point. (The outputs of a ramped
run rise once during the ramp, which the bench reads as the first cycle's edges, so the table starts
at the second cycle.) With the inputs
low the generators have one state, t and r held at vdd through the input PMOS. The only change
between a failing and a passing case at codes 8 and 10 was the delay line, an inverter chain with
no feedback. So the failure is the solver's: Newton goes to nan from the initial guess and gmin
and source stepping do not recover it. The SAFF output latches are bistable by design, but they
are the same in every case.

## Same failure in transient at slow

With the new delay line the solver failed in other places. At slow and -40 C codes 0 and 5 lost
their operating point instead of 8 and 10. At slow (125 C) Newton stopped converging at an input
edge (33.0 ns in one fine run, 48.98 ns in the 1 ps sweep, "timestep too small" on vss#branch),
with the trapezoidal rule at both a 5 ps and a 4 ps step limit. Each failure was repeatable and
moved with small changes of the cells, which again points at the solver.

## Fix

The pd_gain deck now runs with Gear integration and a 1 Tohm shunt on every node
(`.option method=gear rshunt=1e12`). The shunt leaks 1 pA at 1 V, far below any current of the
detector. Hand runs with these options passed each failing case (slow and -40 C at codes 0 and 5,
slow at code 10 over the cycle that had stopped). At slow -40 C code 0, 2g reads 3.58 with gear
against 3.52 with trap, so the integration method moves 2g by under 2%.

A sweep of every code at slow and -40 C with these options (hand run of the deck's gain runs)
found an operating point at each of the 16 codes: tau 71.5 ps, 2g from 3.58 at code 0 to 14.22 at
code 15 in steps of 9.3 to 10.0%, and the calibrated code 10 with 5 codes left above.

The whole pd_gain bench at slow and -40 C (`--at temp=-40`) then found its operating point at every
code and ran the 1 ps sweep at code 10: thresholds at +2.5, +9.5, +18.5, +27.5 ps (up) and -1.5,
-8.5, -17.5, -25.5 ps (down), tap delays 71.0, 71.6 and 71.5 ps. Its fine runs then failed: none of
up0 to up3 changed state within 0.7 ps of its 1 ps threshold, while the down side did. A fine run
starts fresh 0.7 ps before the threshold, so this points at memory in the up-side SAFFs at this
crossing, as in "Detector: SAFF output latch gave hysteresis", with both up and down thresholds
shifted about 1 ps the way the sweep runs. It was not traced further, and the bench gives no
figures at this crossing.

The loop bench's top-level operating point at fast has a similar open item. It was not checked
whether these options help there.
