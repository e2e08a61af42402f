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

The loop bench runs as the model bench's mode loop (`benches/model.py loop`). The model bench
fits the model at the corner in the loop bench's own run folder (two ngspice processes), runs the
logic's keeper calibration around it, and hands the parameter file, the DCO table and the keeper
code to the loop bench. The fit's table gives the lock band and a first lock code, one preset fit
run on the transistor run's own deck measures the output there, and the preset moves along the
table's step to 1.6 GHz. The settling and transistor runs then go side by side, one ngspice
process each, and the model's two or three runs follow. The CPU figures are ngspice's own analysis
time of each run.

Run at typical from commit 905194c with the model bench of commit ca1f3b9, on
the machine shared with the other benches (load average 9 to 11 on 8 cores throughout), so every
part took about three times its time on a lightly loaded machine (the transistor run 2065 s against
663 s in the run of commit eb71473 below).

| Part | typical, 905194c | wall |
|---|---|---|
| fit: detector at keeper codes 9 and 12 | 151 s and 153 s | |
| fit: DCO mid-code walk, lock walk | 413 s, 627 s | |
| fit: divider at N = 8 and 16 | 20 s and 35 s | |
| fit, all ngspice | 1399 s | 19 min |
| calibration case (model) | about 1 s | |
| preset fit (one run, 46 ns at 3.125 ps) | 673 s | 11 min |
| settling run (52 reference cycles) | 395 s | 33 min with the transistor run |
| transistor run (14 reference cycles at 3.125 ps) | 2065 s (147 s a reference cycle) | |
| whole bench, ngspice | 4532 s (75.5 core-minutes) | 63 min |

Scaled by the transistor run's ratio of 3.1, the whole bench would take about 24 core-minutes on a
lightly loaded machine, against the 30 planned: the fit about 8, the preset fit about 4, and the
settling and transistor runs about 13. That is an estimate from one loaded run, not a measurement
made alone. The loop's own part after the fit no longer has a band scan, a
coarse fit or a second preset fit run (217 s and half of 502 s at typical before).

At fast (same commits, load average 3.5 to 6) the fit took 1203 s, the preset fit 742 s and the
settling run 279 s. Calibration picked keeper code 9, the table put the lock point at band 3 code
367.10, and the preset fit moved it 4.79 codes down to 362.30. The settling run gives start_error
50.87 ps and lock_cycles 47 (counted with the bench's own measure from its printed errors). The
transistor run was stopped after 21 minutes of CPU, unfinished, so fast has no transistor or model
figures in this form. Slow was not run.

## Earlier form

Before, the bench fitted the DCO itself in four parts. A coarse fit (bands at code 256 in 4 ns
windows, then codes 128, 256 and 384 of the chosen band in 6 ns windows) ran alone, then two
preset fit runs side by side, then the settling and transistor runs side by side. Run 3 is the loop
bench at typical from commit ea76c0c, with the preset fit on the transistor run's own deck (46 ns
each); run 1 (commit f45d8ce) had a 41 ns preset fit deck of its own. Both ran on a machine shared
with other benches.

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

## 50 points a DCO cycle

The analog top has grown since these runs (register bank of kit flip-flops, the keeper bank's
decoder, the cascoded DAC), and ngspice now solves 6174 equations for the loop deck. At fast a
reference cycle of the transistor run cost about 140 s of one core at 100 points a DCO cycle
(3.125 ps), which put bench loop at fast past 50 minutes alone and made it CI's critical path. Most
of the time goes into loading the devices: in a 16 ns run of the preset deck at fast (band 5,
code 300, commit c36b51c) the matrix load took 190 s of the 224 s, over 5170 time points with 4.2
Newton iterations each. The time point count follows the step limit, not the truncation error.

| Run of that deck, 16 ns | Step limit | CPU | Output, 8 to 16 ns |
|---|---|---|---|
| sparse solver | 3.125 ps | 234 s | 2.1428 GHz |
| KLU | 3.125 ps | 210 s | 2.1428 GHz |
| sparse solver | 6.25 ps | 150 s | 2.1380 GHz |
| KLU | 6.25 ps | 147 s | 2.1380 GHz |

KLU saves 10% at the finer step and nothing at the coarser one, so the decks keep the default
solver. The transistor and preset runs now step at 6.25 ps (50 points a DCO cycle). That is finer
than the detector fit's 20 ps limit between edges, and the model fit's DCO walks now use the same
step, so the table and the preset fit carry the same solver error (the ring runs 0.2% slower at
6.25 ps than at 3.125 ps). The preset fit then lands 2.05 codes below the table at fast, where it
landed 4.79 codes below with the walks at 5 ps.

Bench loop at fast on commit 5df4969, run alone beside two other
benches (load average 4 to 6 on 8 cores):

| Part | CPU | Wall |
|---|---|---|
| fit (lock walk at N = 16 only, two processes) | 536 s | 5.1 min with calibration |
| preset fit (46 ns) | 390 s | 6.5 min |
| settling run | 203 s | 16.9 min with the transistor run |
| transistor run (14 reference cycles) | 1015 s (72.2 s a reference cycle) | |
| model step and the rest | 17 s | 0.3 min |
| whole bench | 36.0 core-minutes | 28.8 min |

The transistor run started 6.22 ps late and stayed within 7.4 ps in all 12 cycles, count_errors 0
and period_jitter_pp 0.90 ps (0.67 ps at 100 points in the CI run of commit 6c62611). Its
sign_errors of 6 come from the detector's zero in the loop (see the note on the sign of the
correction), not from the step.

## KLU on the second cut

The second cut added cascodes, split tails and a buffer on every DAC switch, and on it the KLU
solver pays where it did not before. Two runs of the loop's preset fit deck (16 ns, 6.25 ps step
limit) side by side, once with each solver, on the run folders of the CI run of commit 7b731c6:

| Deck, corner | Default solver | KLU | Largest edge difference |
|---|---|---|---|
| preset fit, typical (band 6, code 154) | 147 s and 154 s | 113 s and 116 s | 0.00015 ps |
| preset fit, fast (band 3, code 446) | 216 s | 181 s | 0.0021 ps |
| DCO mid-code walk, typical (dco_mid0, 50 ns) | 131 s | 105 s | 0.9 ps at 50 ns (18 ppm) |
| detector sweep, typical (pd_k8_sweep) | 73 s | 70 s | |
| detector fine run, typical (pd_gain, Gear, 1 Tohm shunt) | 63 s | 65 s | |

The loop's two decks (`loop_transistor.sp`, `loop_settling.sp`) and the model fit's DCO and divider
decks (`model_dco.sp`, `model_divider.sp`) solve with KLU. Their runs with KLU found their operating
points at every corner where they were run: bench loop at fast (`signoff sim` on the tree of commit
a20a497, model_agreement 6.5%, the transistor run 1951 s against 2145 s in the CI run of
commit 7b731c6), bench model at slow and typical (the same figures as before to the last digit at
slow) and `make loop-single` at typical, whose transistor deck found its operating point with KLU
where the default solver needs the bench's fallback. KLU is not a better solver for every operating
point, though. In bench dco at slow the drift deck at -40 C and 1.71 V (`dco_point.sp`, N = 8) found
none with KLU ("Transient op failed, timestep too small"), where the default solver finds it, so
the dco bench's, divider's and jitter bench's decks keep the default solver. So do the detector
decks, because there KLU saves nothing, and the noise decks, because ngspice 45 runs no .noise
analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'").

### KLU and the operating point

KLU finds an operating point only where Newton's first attempt converges. When it needs gmin or
source stepping, it stops on a singular matrix at the PSP devices' noise nodes (`#NOI`), where the
default solver steps through. Two decks met this after the change above. The jitter bench's lock
point deck (`jitter_dco.sp`, band 5 at codes 0 and 511, typical) failed at its first run, so bench
jitter failed at typical until that deck went back to the default solver (commit adee5f1). With the
replica eight half stages wide, the dco bench's point decks of N = 8 and 16 at 125 C and 1.71 V
failed as well (N = 8 at typical and fast, N = 16 at typical). Start values on the replica's own
nodes fixed the typical decks but broke the fast one, also on the default solver (commits 5035282
and b317911), so the load gate keeps its one start value and the point decks (`dco_point.sp`) went
back to the default solver, which finds all three from it.

A deck on KLU that stops on its operating point now runs once more on the default solver
(`measure/ngspice.py`, as `NAME_sparse.sp` beside the first), so KLU only ever saves time. The
drift deck that failed at slow above passed that way in a hand run of the fallback.

### KLU on the dco, divider and jitter decks, and the tail of CI

With that fallback, the dco bench's transient decks (`dco_band.sp`, `dco_point.sp`,
`dco_carry.sp`), the divider deck and the jitter bench's transient decks (`jitter_dco.sp`,
`jitter_push.sp`) solve with KLU as well. The noise and detector decks keep the default solver.
Bench dco at typical, run twice side by side (`signoff sim ... dco --corner typical`, schematic):
7.12 core-minutes on the default solver (commit a862fbb), 6.31 with KLU, the same figures to five
digits (drift_reserve -301.868 against -301.872 codes, carry_kick 2.40528 against 2.40529 ps), and
no deck needed the fallback at typical. For the jitter bench see the jitter note (Bench time).

In the CI run of commit b60971e the spec check ran for 43.9 minutes, and for its last 3.2 minutes
only the divider's three runs were left, each one ngspice process that ran every N in turn at nice
10 (they started between 10:06 and 10:09 and ended between 10:13 and 10:15, the run's clock). The divider bench now runs each N in a process and a folder of its own,
three side by side, longest first: 1.6 minutes of wall time and 4.80 core-minutes at typical, alone
(count_errors 0, the same feedback timing, the first cell's modulus loop 47.879% of its period
against 47.885%). The jitter bench runs its bias lines' pushing and their `.noise` beside its
kicks (see the jitter note).

The same commit (7f3ac42) also gave bench pd's threshold runs eight workers in place of four and
bench model's fit three in place of two, so that the last minutes of the spec check would use the
idle machine. Its clean-clone CI run took 3630 s (3220 s spec check, 348 s fault check), against
3043 s for commit b60971e, with the same figures, and every bench's CPU rose, although the work of
most had fallen:

| Bench | CPU, b60971e | CPU, 7f3ac42 | CPU, d4de460 | Alone |
|---|---|---|---|---|
| dco, typical | 7.03 | 8.19 (KLU) | 7.92 (KLU) | 7.12, and 6.31 with KLU, side by side |
| jitter, typical | 13.53 | 15.81 (KLU) | 13.27 (KLU) | 10.57 with KLU |
| model, typical | 27.4 | 33.5 | 29.5 | |
| loop, typical, a reference cycle of the transistor run | 59.6 s | 72.5 s | 62.2 s | |
| jitter on the fault's copy, alone on the machine in the fault check | 9.89 | 11.71 (KLU) | 14.18 (KLU) | |

The two worker counts went back to four and two in commit d4de460, whose run took 3292 s (2823 s
spec check, 417 s fault check). That does not show that the workers slowed the run of 7f3ac42: the
last row is the same jitter run on the same code with the machine otherwise idle, and it took 21%
more CPU in the run of d4de460 than in that of 7f3ac42 an hour before. The machine's own speed
moved by about a fifth within the afternoon (load averages of 12 to 18 were sampled every five
minutes during the run of d4de460), which is more than any change here saves, so the three runs
cannot be set against each other, and a change to CI's length needs the same work timed alone on a
quiet machine, side by side with what it replaces. This was the third recorded attempt at CI's wall
time, so `ci_wall_time` stays open with its best figure until the whole specification is built.
