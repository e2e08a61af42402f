# CPU time of the loop bench, and the two-run form

The first measurement of the whole analog top (`rufous_tick_analog` with every leaf cell, the kit
buffers and the tile load, logic side held by bench sources) at typical, with trap integration and
the step held to 200 points a cycle of the 3.2 GHz DCO (1.5625 ps), took about 25 s of one core a
nanosecond. The single long run of the plan, from a 40 ps start error through settling and 20 cycles
held in lock, needs at least 35 reference cycles, about 2.4 hours a corner at that rate. The loop
bench therefore takes the plan's two-run form:

| Run | Blocks | Length | What it gives |
|---|---|---|---|
| settling | DCO behavioural, fitted at the corner by the preset fit; divider an exact divide by N with no delay; detector and its buffers on transistors; logic in d_cosim | 50 reference cycles | start_error_ps, lock_cycles |
| transistor | every analog block on transistors, logic in d_cosim, reference moved onto the fb grid 15 ps early before the loop is released | 10 reference cycles after release | count_errors, sign_errors, period_jitter_pp_ps (in-lock cycles only), power_mw |

## Parts and their time

The bench runs in four parts. The coarse fit (bands at code 256 in 4 ns windows, then codes 128,
256 and 384 of the chosen band in 6 ns windows) runs alone. The two preset fit runs go side by side,
and so do the settling and transistor runs, each as its own ngspice process. The CPU figures are
ngspice's own analysis time of each run. Run 3 is the loop bench at typical from commit ea76c0c, with
the preset fit on the transistor run's own deck (46 ns each); run 1 (commit f45d8ce) had a 41 ns
preset fit deck of its own. Both ran on a machine shared with other benches.

| Part | Run 3, typical: CPU | Run 3: wall | Run 1: CPU |
|---|---|---|---|
| coarse fit (two runs, 33 ns and 19 ns of the whole top at 4.2 ps) | 150 s | 5.5 min with the preset fit | 151 s |
| preset fit (two runs side by side at 3.125 ps) | 333 s | | 332 s |
| settling run (52 reference cycles) | 72 s | 8.8 min with the transistor run | 72 s |
| transistor run (14 reference cycles at 3.125 ps) | 524 s (37.3 s a reference cycle) | | 543 s |
| whole bench | 18.0 min | 14.2 min | 18.3 min |

Since commit eb71473 the bench also fits the detector at the corner's keeper code and the divider
at N = 16 for the model comparison, beside the coarse fit on the core that the coarse fit leaves
idle, and then builds and runs the model. Its total below is the CPU time of every child process
of the bench (ngspice's start-up, `make model` and the model's two runs included), so it is larger
than the sum of the parts.

| Part | typical, eb71473 | fast, eb71473 |
|---|---|---|
| coarse fit | 217 s | 238 s |
| preset fit (two runs) | 502 s | 572 s |
| settling run | 114 s | 114 s |
| transistor run | 663 s (47 s a reference cycle) | 834 s (59 s a reference cycle) |
| the rest: detector and divider fits, model, start-up | 285 s | 245 s |
| whole bench, CPU | 29.7 min | 33.4 min |
| whole bench, wall | 20.0 min | 22.8 min |

An earlier run at fast on the same machine (before the decks moved into `benches/loop_*.sp`, without
the model) took 1030 s for the transistor run and 38.7 core-minutes in all, so these times move by
20% or so with the machine's load.

The whole top now runs at about 4 s of one core a nanosecond at 100 points a DCO cycle, far below
the first measurement's 14 s. One corner of the bench fits well inside 45 minutes of wall time and
65 core-minutes. The single long run is not a make target yet, and stands in the pending list.

The runs of commit 2a5d759 shared the machine with other benches, so their fast figures are high.

| Part | typical, 2a5d759 | fast, 2a5d759 |
|---|---|---|
| coarse fit | 176 s | 225 s |
| preset fit (two runs) | 391 s | 583 s |
| settling run | 101 s | 136 s |
| transistor run | 588 s (42 s a reference cycle) | 1224 s (87 s a reference cycle) |
| whole bench, CPU | 25.1 min | 40.2 min |
| whole bench, wall | 17.3 min | 29.3 min |
