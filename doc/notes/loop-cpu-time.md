# CPU time of the transistor loop, and the two-run form

We measured the whole analog top (`rufous_tick_analog` with every leaf cell, the kit buffers and
the tile load, logic side held by bench sources) at typical, with trap integration and the time
step held to 200 points a cycle of the 3.2 GHz DCO (1.5625 ps). Six nanoseconds of transient took
148 s of one core, about 25 s a nanosecond, so one 10 ns reference cycle costs about 250 s. The
operating point took another 14 s. At 50 points a DCO cycle the same top ran at about 12 s a
nanosecond.

The single long run of the plan, from a 40 ps start error through settling and 20 cycles held in
lock, needs at least 35 reference cycles, which is about 2.4 hours a corner at 200 points. That is
far over 30 minutes, so the loop bench takes the plan's two-run form:

| Run | Blocks | Length | What it gives |
|---|---|---|---|
| settling | DCO behavioural, fitted at the corner by a short transistor run of the whole top; divider an exact divide by N with no delay; detector and its buffers on transistors; logic in d_cosim | 50 reference cycles | start_error_ps, lock_cycles |
| transistor | every analog block on transistors, logic in d_cosim, reference moved onto the fb grid 50 ps early before the loop is released | 10 reference cycles after release | count_errors, sign_errors, period_jitter_pp_ps, power_mw |

The transistor run holds the step to 100 points a DCO cycle (3.125 ps). A trial of it at typical
took 33.8 minutes of one core for 11.5 reference cycles, about 143 s a cycle with the logic in
d_cosim and the detector on transistors. Most of its devices are
the twelve kit flip-flops of the DAC's register bank, which are evaluated at every point although
they switch once a reference cycle.

The single long run is not a make target yet, and stands in the pending list.
