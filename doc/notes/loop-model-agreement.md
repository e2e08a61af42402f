# Model agreement on the phase step

The row model_agreement compares the transistor run's response to its start error with the
real-number model's response to a phase step of the same size. Its figure is the largest difference
of the two phase-error sequences over the transistor run's compared cycles, as a percentage of the
step (the transistor run's first error).

## How the loop bench runs the model

The loop bench runs as the model bench's mode loop (`benches/model.py loop`). The model bench fits
the model at the corner in the loop bench's own run folder and runs the logic's keeper calibration
around it, and the loop bench then uses that parameter file as it stands, with the reference's and
the DCO's jitter set to 0 as in the noiseless transistor run. The file carries a detector offset
for each fitted keeper code and the code path's settling time constant.

The case `model/cases/phase_step.case` starts the model cold at N = 16 with calibration skipped,
the calibrated keeper code written and the acquisition gear held (CTRL = 5). At 600 us, long after
lock, the model is put in the transistor run's state at its first compare:

| State | How the model takes it |
|---|---|
| first phase error | a drift of the DCO over 9 ns before the compare, scaled once by what a first run missed, because the drift reaches the DCO through the code path's lag |
| band and code | the scenario command `start`: the bank captures the preset band and integer code at the compare, as the cosim logic in reset shows them, and after the falling edge the filter's integral and the modulator restart from the preset, as the logic does when it leaves reset |
| frequency at that code | a drift held on the table from the step on, so that the preset code runs at the frequency of the preset fit's line (1.6 GHz) and not at the table's |

A first run without the step gives the error that the step is added to. The bench checks that the
model's loop is locked in the acquisition gear (sequencer state S_LOCKED) just before the start.

## Results

| Run | Step | Figure | Transistor run, cycles 0 to 10 (ps) | Model (ps) |
|---|---|---|---|---|
| typical, commit eb71473 | 28.3 ps | 158% | 28.3, 31.0, 17.7, -10.7, -35.9, -43.9, -40.8, -29.7, 0.2, -4.6, -8.1 | 28.3, 19.9, 5.8, 4.2, 2.5, 0.8, -0.8, -2.5, -1.8, -0.2, 0.5 |
| fast, commit eb71473 | 41.9 ps | 66% | 41.9, 49.0, 36.9, 16.9, -3.3, -7.6, -6.6, -5.5, -4.4, -3.3, -2.2 | 41.0, 30.8, 9.3, -0.6, 0.4, -0.9, -2.7, -1.6, -0.6, 0.4, 1.5 |
| typical, commit 2a5d759 | 10.5 ps | 173% | 10.5, 12.6, 8.6, 5.6, 2.5, -0.6, -3.8, -7.0, -3.7, -7.9, -11.2 (cycle 11: -14.5) | 10.5, 8.2, 5.5, 8.3, 5.8, 8.6, 6.2, 3.5, 6.2, 3.8, 1.1 (cycle 11: 3.7) |
| fast, commit 2a5d759 | 14.3 ps | 144% | 14.3, 21.3, 25.3, 10.7, -9.4, -13.7, -12.7, -11.6, -10.5, -9.4, -5.3 (cycle 11: -1.5) | 13.9, 14.3, 15.0, 10.7, 11.1, 6.9, 7.3, 3.0, 3.4, 4.1, 4.7 (cycle 11: 0.5) |

The row is not met at either corner.

## Model's DCO behind the register bank

In the runs of commit eb71473 the model corrected half a cycle early. Its DCO followed the logic's
code as soon as the logic changed it, after the falling edge of ref, while the analog top's
register bank captures the code at the next rising edge and the DAC then settles over about 2.5 ns
(the DCO note on the code path). At typical the model's second error was already 8 ps smaller,
while the transistor run's grew by 2.7 ps (at fast 10 ps smaller against 7 ps larger).

The model's harness now passes band and code through a register on the rising edge of ref_in
before its DCO, as the analog top does. The logic bench still passes (14 cases, no failures) with
the register in place. The DAC's settling after the capture is not modelled.

The runs of commit 2a5d759 also start the transistor run's register bank at the preset (the note
on the transistor run's operating point at the fast corner), so their steps are smaller and the
two changes are not separated in them.

## Detector's zero in the loop

The remaining difference at typical is where each loop settles. The model reads magnitude 0 from its
second cycle on and drifts slowly from 8 to 1 ps in a sign-only limit cycle of about 2.7 ps. The
transistor run moves about 3.2 ps a cycle earlier from its fifth cycle on and is still moving at
-14.5 ps. The detector values that the transistor run records show why. Each level is read one step
higher than the fitted thresholds (9.75, 18.75 and 27.0 ps at keeper code 7) give for the error
measured at the vdd/2 crossings of ref_in and fb.

| Cycle | Error at the crossings | Level read | Level from the fit |
|---|---|---|---|
| 0 | 10.5 ps | 2 | 1 |
| 2 | 8.6 ps | 2 | 0 |
| 5 | -0.6 ps | 1 | 0 |
| 10 | -11.2 ps | 0 (sign +) | 1 (sign -) |

Every level of cycles 0 to 10 fits one offset between 11.2 and 13.2 ps, so in the loop the
detector sees fb about 12 ps later than the bench's crossings show, against +0.75 ps in the model's
fit. The transistor run therefore pulls harder on the same step and settles onto a point about
12 ps early, which the model cannot follow. The detector's sign is not wrong by the row's rule,
because every error from cycle 5 on is inside the 12 ps sign dead band.

At fast (keeper code 6, thresholds 9.75, 18.75 and 26.25 ps) the levels of cycles 0 to 10 fit one
offset between 4.9 and 5.3 ps. There the transistor run starts 1.5 codes slow, grows to 25.3 ps in
its second cycle, reads the saturated level for two cycles and swings to -13.7 ps, while the model
reads level 1 at most and settles without overshoot. The fast run's figure therefore also carries
the DCO's creep after start, which the model's step does not have.

Two differences between the loop and the fit may cause it, and they were not separated. In the
transistor run fb reaches the detector with 44 ps edges (20 to 80%) from the divider, and ref_in
with 23 ps edges from the 100 ohm source, while the fit drives both inputs from kit inverters with
equal edges. The fit also compares every 4 ns, against 10 ns in the loop. A detector fit driven as
the loop drives it (fb from the divider's output stage, ref through the reference's source
impedance, a 10 ns period) would give the model the loop's zero. That fit is made by the model
bench's detector deck and was not changed here.

## On the merged design

With the DCO's cascoded DAC and the detector's equalised delay line merged, bench loop on the
schematics gives model_agreement 365% at typical (step 12.2 ps) and 79% at fast (step 10.3 ps), and
no figure at slow, where the model run is not yet in lock in band 7 in the acquisition gear when
the step comes. The transistor runs show the offset more plainly than before.

| Corner | Start | Largest error in cycles 0 to 3 | Cycles 4 to 11 | Level read at the end |
|---|---|---|---|---|
| typical | 12.2 ps | 16.4 ps | -29.9 to -37.9 ps | -2.5 to -1.5 |
| slow | 11.9 ps | 16.3 ps | -23.3 to -36.4 ps | -0.5 |
| fast | 10.3 ps | 16.2 ps | -2.4 to 14.9 ps | 0.5 |

At slow the detector reads only its sign at -24 to -32 ps, so there the loop's zero lies some 25 to
30 ps early of the vdd/2 crossings, against the 12 ps seen at typical before the merge. The
transistor run at typical and slow therefore leaves the 20 ps window from cycle 4, while the
settling run, whose fb comes from an exact divider through kit inverters, locks within 2 to 3 ps.
Not fixed. The next step is the same as above: a detector fit driven as the loop drives it, and
then either fb edges as fast as ref's at the detector or the zero taken into the model.

## Input edges and the detector's zero

The early zero came from the edge on fb, not from the reference period. The detector's input
buffers (buf_8) take longer on a slower edge, about 0.6 ps for every ps of 20 to 80% edge, and fb
reached its buffer straight from the retiming flop's output inverter (2 um over 1 um). That inverter
drives the buffer's gate and 3 fF of wire, 12.7 fF in all at typical, so fb arrived with 44 ps edges
while ref_in had 24 ps edges from the bench's 100 ohm source. The ref_in node carries 14.2 fF of
gates (the detector's buf_8 and the register bank's buf_4) beside the bench's 20 fF of wire. Both
loads were read as the charge of a 40 ps ramp at typical.

Deck pd_drive runs three detectors side by side at keeper code 7 at every corner, each with ref
driven as the loop bench drives it (tanh edges through 100 ohm and 20 fF, loaded by the top's buf_4
and buf_1), and steps fb 8 ps a compare against ref. One fb comes from the retiming flop
(divider_retime, clocked at 16 times the reference), one from a kit inverter as in the model's
detector fit, and one from a tanh source through 100 ohm as in the settling run. The zero is the
input time at which the generators' outputs ya and yb cross vdd/2 together, read from a line through
the compares whose ya - yb lies within 200 ps (a slope of 4.9 to 6.5). All figures are from the
schematics, run in ngspice with the corner's model sections, on the circuits of commit 01a095f
before its fb driver (neither deck includes the divider).

| fb driver | Corner | fb edge | fb to fbb | ref_in to refb | Zero at the inputs | Zero at refb and fbb |
|---|---|---|---|---|---|---|
| retiming flop | typical | 44.0 ps | 71.1 ps | 58.3 ps | -13.17 ps | -0.33 ps |
| retiming flop | slow | 60.9 ps | 99.4 ps | 76.8 ps | beyond the sweep | |
| retiming flop | fast | 32.7 ps | 52.3 ps | 46.3 ps | -6.25 ps | -0.32 ps |
| kit inverter | typical | 21.2 ps | 61.2 ps | 58.3 ps | -3.05 ps | -0.21 ps |
| tanh, 100 ohm | typical | 23.5 ps | 58.1 ps | 58.3 ps | +0.30 ps | +0.04 ps |
| tanh, 100 ohm | slow | 23.4 ps | 76.5 ps | 76.8 ps | +0.29 ps | -0.05 ps |
| tanh, 100 ohm | fast | 23.6 ps | 45.9 ps | 46.3 ps | +0.34 ps | -0.07 ps |

Behind the buffers the generators balance within 0.35 ps whatever drives the inputs, so the whole
offset is the difference of the two buffer delays. It is 13 ps at typical, 23 ps at slow (where the
flop's fb lay beyond the sweep's range) and 6 ps at fast, close to what the transistor runs showed
(12 ps at typical before the merge, 25 to 30 ps at slow, 5 ps at fast).

The period does not matter. The same deck at a 4 ns period gives every zero and delay at typical
within 0.03 ps of the 10 ns run (slow and fast were not run at 4 ns). The model's
detector fit drives both inputs from kit inverters with equal edges, so it cannot see this offset.

## Fix: a buffer drives fb

The divider now drives fb through a buf_8 after its retiming flop, so fb reaches the detector with
edges close to ref's at every corner. The detector itself is unchanged. Deck pd_input compared this
with input stages ahead of the detector's buffers, each with the loop's ref drive and fb from the
retiming flop, and reads the offset as the difference of the two buffer delays at the third compare
(schematic, same circuits). A positive offset means that fb's buffer is the slower, so the zero lies
that much early of the crossings.

| Case | typical | slow | fast | fb edge (typical, slow, fast) |
|---|---|---|---|---|
| flop alone (before) | +13.07 ps | +22.75 ps | +6.09 ps | 45.1, 62.3, 33.4 ps |
| buf_1 ahead of each input | +5.28 ps | +12.15 ps | +0.76 ps | 32.7, 45.7, 24.6 ps |
| buf_2 ahead of each input | +6.07 ps | +13.53 ps | +1.22 ps | 33.2, 46.7, 25.1 ps |
| inv_1 and inv_2 ahead of each input | +6.59 ps | +13.94 ps | +1.62 ps | 33.9, 48.2, 25.6 ps |
| flop, then buf_4 | +1.38 ps | +6.28 ps | -1.95 ps | 24.5, 31.9, 20.1 ps |
| flop, then buf_8 (built) | -2.49 ps | +0.90 ps | -4.45 ps | 17.8, 23.5, 15.0 ps |

ref_in's edge is 24.1 to 24.5 ps in every case and at every corner.

A stage ahead of the buffers only lightens the flop's load. Each new stage is about as slow on a slow
edge as the buf_8 was, so the offset at slow stays above 12 ps. A driver whose edge is close to ref's
removes it, and buf_8 keeps the offset within 4.5 ps at all three corners with the smallest spread.
The divider and model benches now load fb with a buf_8, the detector's own input buffer, in place of
an inv_2, so the model's divider delay includes the new stage (541 ps at N = 16 at typical, 750 ps
at slow and 392 ps at fast, bench loop, commit 01a095f). Note that the zero still follows ref's edge
by about 0.6 ps a ps, so a reference much slower or faster than the bench's 24 ps moves it.

## Loop with the fb driver

Bench loop on the schematics, commit 01a095f. At fast only the settling run had finished when this
section was written (its lock_cycles counted from the run's printed errors with the bench's own
measure). In the transistor run fb now has 16.3 ps edges at typical and 22.3 ps at slow (20 to 80%),
against 23.0 ps and 22.9 ps on ref_in.

| Figure | typical | slow | fast |
|---|---|---|---|
| start_error_ps (settling run) | 57.08 | 53.49 | 51.60 |
| lock_cycles (settling run) | 46 | 47 | 47 |
| count_errors, sign_errors | 0, 0 | 0, 0 | not finished |
| period_jitter_pp_ps (in-lock cycles) | 0.72 | 0.85 | not finished |
| power_mw | 10.64 | 10.10 | not finished |
| model_error_pct | 92.2 (step 12.4 ps) | no figure | not finished |
| transistor run, first error | 12.36 ps | 10.22 ps | not finished |
| transistor run, largest error | 20.66 ps (cycle 2) | 19.27 ps (cycle 3) | not finished |
| transistor run, cycles outside 20 ps | cycle 2 | none of 12 | not finished |

| Run | Transistor run, cycles 0 to 11 (ps) | Detector value, cycles 0 to 10 (LSB) |
|---|---|---|
| typical | 12.36, 16.54, 20.66, 15.76, 13.90, 11.20, 8.47, 5.71, 2.91, 0.08, -2.77, -5.65 | 0.5, 1.5, 1.5, 1.5, 1.5, 0.5, 0.5, 0.5, -0.5, -0.5, -0.5 |
| slow | 10.22, 14.55, 18.67, 19.27, 17.43, 16.20, 17.22, 18.11, 18.87, 16.29, 14.34, 14.63 | 1.5, 1.5, 2.5, 2.5, 2.5, 1.5, 2.5, 2.5, 2.5, 1.5, 1.5 |

The loop no longer runs away early. At typical the error turns after cycle 2 and passes through
zero at cycle 9. The detector's sign changes between 5.7 and 2.9 ps, a few ps late of the
crossings, as expected with fb's buffer 2.5 ps quicker than ref's at typical (pd_input). At slow the
detector reads +1.5 to +2.5 LSB for an error of 14 to 19 ps, where it read only -0.5 LSB at -24 to
-32 ps before, so the detector and the crossings now agree at both corners.

Two things are left, and neither is the detector. At typical the error still grows by 4.2 and 4.1 ps
in the first two cycles, about 0.7 code of frequency (5.73 ps a code a cycle), and peaks 0.66 ps
outside the window at cycle 2. The model's step has no such growth (12.25, 12.91, 9.26 ps), and that
difference sets model_agreement at 92%. It looks like the slow start seen at fast in the note on
the transistor run's operating point at the fast corner, and it was not traced here. At slow the
error holds at 14 to 19 ps for ten cycles while the detector asks for a correction, which points at
a preset off by a code or more. The preset fit there measured codes 488.5 and 496.5 and extrapolated
the lock code to 431.60, 60 codes away, because the coarse fit's estimate was 491. At slow the model
run is still not in lock in band 7 in the acquisition gear at the step, so there is no
model_agreement figure.

## Started from the transistor run's state

Bench loop at typical (schematic), run from commit 905194c with the model bench of
commit ca1f3b9, keeper code 9 from calibration. The run itself stopped before its model step (the
model bench there has no `build_model`), so the comparison below is the fixed bench of commit
6fa2acb on that run's recorded transistor errors and fit.

The preset fit put the lock point at code 166.79 in band 6, 1.07 codes below the fit's table, so at
the preset code the table gives 1599.03 MHz against the preset fit's 1600.00 MHz. Without the held
drift the model started 6.1 ps a cycle slow and the figure was 234%.

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor run (ps) | 12.38 | 16.56 | 16.36 | 13.77 | 11.10 | 8.40 | 5.65 | 2.89 | 0.09 | -2.74 | -5.58 | -4.11 |
| model (ps) | 12.38 | 18.04 | 18.18 | 16.97 | 15.75 | 10.21 | 7.63 | 6.41 | 5.20 | 3.98 | 2.76 | 1.55 |

model_agreement is 67.5% (largest difference 8.34 ps in cycle 10, step 12.38 ps), against 92.2%
before. Both start with the same growth from the integer code before release (+4.2 and +5.7 ps).
From cycle 2 the transistor run falls by 2.6 to 2.8 ps a cycle while its filter's word sits only
0.17 to 0.37 code above the preset, and it keeps falling at 2.8 ps a cycle at a word 0.05 code
below it. Its DCO is about half a code faster than the preset fit found, so it still speeds up after
the preset fit's window (26 to 46 ns), as in the note on the DCO's creep. The model's DCO has no
such creep and falls by about 1.2 ps a cycle. The row is not met. Slow and fast were not run in this
form.

## Detector fit driven as the loop

The model bench's detector deck now drives the detector as the loop bench does. ref comes from the
tanh source through 100 ohm and 20 fF and is loaded by the top's buf_4, and fb comes from the
divider's retiming flop through its buf_8 driver. Every input of the fit is taken at the vdd/2
crossings of ref and fb, as this bench takes its phase error (the note on the model fit gives the
deck and its breakpoints). The model therefore carries the zero of the loop's own drive, so the few
ps by which fb's buffer is quicker than ref's at typical are now inside it.

| Fitted offset (ps), typical | Keeper code 9 | Keeper code 12 |
|---|---|---|
| inverter drive on both inputs (bench pd, commit c36b51c) | +1.50 | +0.50 |
| loop's drive, at the crossings (bench pd and bench loop, commit 980feee) | +3.67 | +3.66 |

The thresholds move by less than the bisection's 1 ps (code 9: 8.05, 14.93 and 22.16 ps against
8.50, 14.50 and 22.00 ps). fb's input buffer is 2.64 ps quicker than ref's in the deck, as deck
pd_input found (2.49 ps).

Bench loop at typical on the schematics, commit 980feee, keeper code 8 from calibration (the model's
offset there is held from code 9, +3.67 ps). Slow and fast were not run on this commit.

| Figure | typical |
|---|---|
| start_error_ps, lock_cycles (settling run) | 51.92, 47 |
| count_errors, sign_errors (transistor run, 11 in-lock cycles judged) | 0, 0 |
| period_jitter_pp_ps (in-lock cycles) | 0.56 |
| power_mw | 10.72 |
| model_error_pct | 52.4 (step 7.45 ps) |

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor run (ps) | 7.45 | 9.55 | 11.50 | 13.45 | 10.96 | 7.16 | 7.72 | 5.18 | 5.72 | 3.10 | -0.94 | -0.50 |
| detector value (LSB) | 0.5 | 0.5 | 1.5 | 1.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | -0.5 | -0.5 | |
| filter's move (codes) | +0.109 | +0.109 | +0.344 | +0.328 | +0.109 | +0.109 | +0.125 | +0.125 | +0.109 | -0.109 | -0.109 | |
| model (ps) | 7.45 | 10.70 | 12.75 | 14.80 | 12.61 | 9.09 | 5.57 | 6.30 | 4.12 | 4.86 | 2.67 | 3.40 |

The preset landed 2.12 codes above the table's lock point, and the transistor run started 7.45 ps
late, so this step is smaller than the CI run's 11.03 ps. The detector's sign changes between +5.18
and +3.10 ps (cycles 7 and 9), and the fitted zero of +3.67 ps lies between them. Every level the
transistor run reads agrees with the bisection at code 8 in bench pd within 0.2 ps (its level 1
flip lies at +11.69 ps at the crossings, and cycle 2 at +11.50 ps reads level 1).

Both runs now close in on the same zero. The model follows the transistor run within 2.2 ps up to
cycle 9. It lies 1.2 to 1.9 ps higher from cycle 1 on, because its DCO runs a little slow in the
first cycle, and from cycle 9 the transistor run falls faster (4.0 ps from cycle 9 to 10 against
2.2 ps in the model). That looks like the DCO's creep after the preset fit of the section above, and
it was not traced here. The largest difference is 3.90 ps in cycle 11, which is 52% of this small
step, against 94.3% (step 11.03 ps) in the CI run of commit 6c62611. The row is still not met.

## CI run of commit a555e56

Clean clone, schematics, the fit at keeper codes 8 and 11 with the detector driven as the loop drives
it, the DCO walks and the transistor runs at 6.25 ps. Phase errors in ps, transistor run against
model.

| Cycle | typical (code 8) | slow (code 11) | fast (code 7) |
|---|---|---|---|
| 0 | 7.45, 7.46 | 7.92, 7.94 | 6.22, 6.23 |
| 2 | 11.54, 13.57 | 7.27, 9.27 | 5.21, 6.75 |
| 4 | 5.35, 9.16 | 2.45, 10.04 | 4.14, 7.52 |
| 6 | 3.38, 9.01 | 0.22, 5.86 | 7.10, 8.29 |
| 8 | 1.33, 8.86 | -2.37, 3.14 | 2.79, 3.98 |
| 10 | -0.89, 7.40 | -5.45, 2.42 | -0.03, 4.75 |
| 11 | -0.54, 5.85 | -7.24, 2.81 | -0.75, 5.14 |
| model_error_pct | 111.2 | 126.8 | 94.5 |

The steps are small (6 to 8 ps), so a few picoseconds of difference make a large share. In every
corner the transistor run keeps drifting early after its first cycles while the model settles a few
picoseconds late of zero, which fits the DCO's creep after the preset fit's window. At typical the
same commit line gave 52.4% on commit 980feee, whose preset landed 2.12 codes above the table
instead of 1.14, so the figure also moves with where the preset lands. The row is not met.

## A deliberate phase step

The start error of the transistor run lies inside the detector's first level (7.45 ps at typical in
the CI run of commit a555e56), where the loop answers with bare signs, so one decision or one
picosecond of the DCO's creep moved the figure by tens of percent (98.6% at typical). The transistor
run now gets a step that the detector resolves into its levels. Its reference source delays every
edge by 40 ps from the third compare on (compare 2, counted from 0). The delay ramps in over 200 ps
from 7 ns after compare 1, deep in ref's low phase, where the tanh source sits flat, so the edge
keeps its shape and ref_in still comes through the bench's 100 ohm and 20 fF. The first two compares
are the run's own start in lock. The run is four cycles longer than before (14 cycles after release
against 10), so the error has about 12 cycles to settle after the step, about a core-minute a cycle.

The model takes the same step from the same state. It starts from the transistor run's band, code,
frequency and first error as before, and a scenario command `ref_step` delays every reference edge
after the next one by the same 40 ps, given at the compare before the step. The figure is still the
largest difference of the two error sequences over every compared cycle, now as a share of the
40 ps step, not of the first error.

Bench loop at typical on the schematics, commit 6f5d9ea, keeper code 9 from calibration. The
preset landed 1.13 codes above the table's lock point and the run started 8.79 ps late. The
reference's delay moved the error by -37.93 ps at compare 2.

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor run (ps) | 8.79 | 10.78 | -27.15 | -29.54 | -15.81 | 7.69 | 19.24 | 19.07 | 15.24 | 11.23 | 7.19 | 3.14 | -1.03 | -0.75 | 0.71 | -2.11 |
| detector value (LSB) | 0.5 | 1.5 | -3.5 | -3.5 | -2.5 | 0.5 | 2.5 | 2.5 | 1.5 | 1.5 | 0.5 | -0.5 | -0.5 | -0.5 | -0.5 | |
| model (ps) | 8.80 | 11.43 | -25.88 | -27.44 | -9.04 | 11.64 | 22.52 | 22.27 | 15.17 | 10.99 | 8.11 | 9.49 | 7.92 | 5.04 | 6.42 | 4.85 |

model_error_pct is 22.4% (8.95 ps in cycle 12), against 98.6% on the start error alone (bench loop at
typical on commit c0f2378). Both loops saturate for two cycles, slew back and overshoot to
19 to 23 ps, and the model follows the transistor run within 2.1 ps in cycles 0 to 3 and 6 to 10.
It differs by 6.8 ps in cycle 4, where the transistor run's DCO takes the saturated slew more slowly,
and from cycle 11 on, where the transistor run goes on to 0 while the model stops 5 to 9 ps late,
the same tail that the small steps showed (the DCO's creep after the preset fit's window). The row is
still missed at typical. The rest of the transistor run's rows hold: no count or sign error over 13
in-lock cycles, 2.05 ps of period jitter in lock (0.56 ps before, because the in-lock cycles now
include the correction after the step), 10.73 mW, and the settling run starts 53.08 ps off and locks
in 47 cycles. The transistor run took 990 s, 54.9 s a cycle, and the loop 24.2 core-minutes after
the fit.

Bench loop at slow on the schematics, commit 00c3e16 (the same loop bench and decks), keeper code
11. The preset landed 4.67 codes below the table's lock point, the run started 7.92 ps late, and the
delay moved the error by -40.44 ps at compare 2.

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor run (ps) | 7.92 | 7.66 | -32.77 | -36.77 | -24.63 | -6.77 | 11.01 | 18.81 | 16.62 | 11.21 | 9.25 | 3.97 | 1.74 | -3.82 | -6.31 | -8.75 |
| model (ps) | 7.94 | 9.21 | -30.40 | -30.02 | -15.96 | 4.35 | 14.25 | 16.20 | 16.61 | 13.52 | 8.94 | 7.83 | 8.21 | 8.59 | 5.50 | 4.41 |

model_error_pct is 32.9% (13.16 ps in cycle 15). The transistor run holds saturated for three cycles
where the model leaves saturation after two, so the model's return runs up to 11.1 ps ahead in
cycles 3 to 5. From cycle 11 the transistor run drifts on through 0 to -8.75 ps while the model
settles 4 to 9 ps late, the tail seen at typical. No count or sign error, 1.67 ps of period jitter
in lock, 10.17 mW, and the settling run starts 49.01 ps off and locks in 47 cycles. The loop took
23.9 core-minutes after the fit. The row is missed at typical and slow, and fast was not run on the
phase step in the time there was. Three changes are now recorded for this row (the state started
from the transistor run's own, the detector fit driven as the loop drives it, and this step); the
tail that remains is the transistor DCO's creep after the preset fit's window, which the model does
not carry.
