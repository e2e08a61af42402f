# Detector: calibrated steps on the small side

Keeper calibration steps the DCO code for one reference cycle so that the phase moves by 16 ps,
reads whether the detector shows level 2, and keeps the highest keeper code at which at most 8 of 16
trials do. It runs in the model around the logic, and bench pd then measures the steps on
transistors at the code it leaves. In the CI run of commit 5ce969c those steps were 6.50 to 7.00 ps
at typical (code 9), 5.75 to 6.25 ps at fast (code 9) and 6.25 to 7.00 ps at slow (code 12), against
6.4 to 9.6 ps, so calibration lands near the bottom of the window although it aims at 8 ps. Two
things in the calibration make the steps small: the read misses part of the phase step, and level 2
includes the sign comparator's dead zone. A third, the whole-code trial steps, adds a code of
scatter. Where compared (fast at code 9, typical at code 8), the model's thresholds agree with the
transistors', and the log-linear interpolation between the fitted codes moves nothing. At fast the
present cells calibrate to code 7, not to CI's code 9, and that difference was not traced.

## The read misses the divider's delay

The sequencer reads the detector at the compare right after the cycle with the offset code. That fb
edge was launched by a DCO edge one divider delay D before it reaches the detector, so the offset
code has acted for only T - D of the reference period T when it is read, and the step is 16 ps x
(T-D)/T. D at N = 16 is about 392 ps at fast, 541 ps at typical and 750 ps at slow with fb's buf_8
driver, so the step is 3.9% to 7.5% short. The next compare holds the whole step, because the code
offset ends before its fb edge is launched.

Model runs of the calibration case at N = 16 (the DCO table of the logic's typical test parameters,
with its detector thresholds at codes 0, 5 and 10), with the divider delay set by hand and a scratch
build that prints each trial:

| Divider delay | Read as now: step at the read | Code | Read one compare later: step | Code |
|---|---|---|---|---|
| 0 ps | 15.86 ps | 8 | 15.95 ps | 8 |
| 541 ps | 14.78 ps | 9 | 15.88 ps | 8 |
| 750 ps | 14.72 ps | 8 | 15.96 ps | 8 |

Mean of 64 trials over the search. With 541 ps the present read moves the choice from code 8 to code
9, as the divider's longer fb delay did in CI (code 8 before the buf_8 driver, 9 after). At 750 ps
the dither of the locked phase (about 5 ps peak to peak) decides between codes 8 and 9 at the last
search step, so the code does not move there in this run.

## Unequal trial steps

A trial offsets the code by a whole number of codes. The 16 trials get floor(16 ps / q) or one code
more, q being the phase step of one code, so that their mean is 16 ps. The rule of at most 8 hits
only averages the two step sizes where the locked phase's dither (about 5 ps peak to peak in the
model) is as wide as q. Otherwise it judges the threshold against the step that most trials use.
With the DCO slope of the typical table scaled so that 16 ps needs 2.5 codes, trials 0 to 7 stepped
18.0 ps and trials 8 to 15 13.0 ps, and the hits moved only slowly with the threshold (code 9 at
14.5 ps read 11 of 16, code 8 at 16.4 ps read 7). At 3.0 codes every trial stepped 16.0 ps and the
hits went from 2 to 8 to 14 of 16 over codes 7 to 9. Here the dither still picked the right code,
but the choice then rests on the dither rather than on the step, and can move by one code.

## Level 2 includes the sign comparator's dead zone

The sign SAFFs flip at +d and -d (d = 0.5 to 1.65 ps, the pre-delay's excess over the SAFF
aperture), and every level threshold of the detector lies at d + L x LSB. A 16 ps step that just
reaches level 2 therefore gives an LSB of 8 - d / 2 ps, about 0.7 ps (9%) under the aim.

## The thresholds themselves

At fast, the model fit's deck (benches/model_pd.sp, 1.5 ps steps) and the pd_gain deck (1 ps steps)
were run at code 9 on the present cells.

| Run at fast, code 9 | Level 1 | Level 2 | Level 3 |
|---|---|---|---|
| fit deck at code 9 | 6.75 ps | 12.75 ps | 18.75 ps |
| fit decks at codes 5 and 10, log-linear at 9 | 6.12 ps | 12.65 ps | 19.30 ps |
| pd_gain deck, half the distance of up and down flips | 6.50 ps | 12.50 ps | 18.50 ps |

The three agree within the fit's 1.5 ps grid, so neither the fit deck's drive nor the log-linear
interpolation between codes 5 and 10 moves the choice. The pd_gain deck's steps at code 9 are 6.0
ps, as in CI. At typical, code 8, the pd_gain deck (1 ps steps) puts the flips at +1.5, +8.5, +16.5,
+24.5 and -1.5, -8.5, -16.5, -24.5 ps (steps 7, 8, 8 ps on both sides), and the fit at typical puts
level 2 of code 8 at 16.21 ps, log-linear between codes 5 and 10, against 16.5 ps.

## Calibration at each corner with the present cells

The calibration case was run on parameter files written by hand from fits of the present cells (hand
runs of the fit deck, 1.5 ps steps), in six seeds with the reference's 0.2 ps of jitter. The DCO
table at fast comes from the model bench's own walks at fast (hand run). N = 16 locks there in band
3 near code 368 at 490 ppm a code, so a trial steps 3 or 4 codes. Typical and slow use the table of
the logic's typical test parameters (542 ppm a code at the lock point), because the walks were not
run there. The divider delays are the figures of the model and loop benches at N = 16.

| Corner | Level 2 at codes 0, 5, 10, 15 | Divider delay | Codes, read as now | Codes, read one compare later |
|---|---|---|---|---|
| typical | 38.25, 23.25, 12.75, 7.50 ps | 541 ps | 9, 9, 8, 8, 8, 9 | 8, 8, 7, 7, 7, 7 |
| slow | not run, 30.75, 17.25, 10.50 ps | 750 ps | 12, 11, 11, 12, 11, 11 | 11, 11, 11, 10, 10, 11 |
| fast | 33.75, 20.25, 11.25, 5.25 ps | 392 ps | 7, 7, 7, 8, 7, 7 | 7, 7, 7, 7, 6, 7 |

The mean step at the read was 14.61 ps at typical and 14.73 ps at slow as now, and 16.15 and 16.02
ps one compare later. At typical and slow the codes read as now are CI's (9 and 12) or one code
below. Code 8 at typical steps 7, 8 and 8 ps and code 11 at slow 7, 8 and 7 ps on both sides
(pd_gain deck, 1 ps sweeps, flips at +-1.5, +-8.5, +-16.5 and +-23.5 ps at slow), code 7 at typical
8.3 to 8.8 ps and code 10 at slow about 8.0 ps (pd_gain bench). At fast the present cells calibrate
to code 7 (2g 5.26, about 7.4 ps a step) with either read, and without the reference's jitter in six
seeds of six. CI's code 9 at fast is therefore not reproduced, and what made it was not found.

## Fix

The fix belongs to the sequencer's keeper calibration, and none of it is applied yet.

1. Read the magnitude at the compare after the return step, one cycle later than now, so that the
   whole step is read at every divider delay. With the present cells this moves the calibrated
   code from 9 to 8 or 7 at typical and from 11 or 12 to 10 or 11 at slow (table above). The logic
   bench passes with this change in a scratch copy (failures 0, cases 14), where cal_success now
   picks keeper code 8 and jitter_start 7.
2. Aim the step at 16 ps plus the dead zone (about 17.5 ps), or read level 3 after 24 ps, where d
   weighs a third as much.
3. A settle count that differs from trial to trial spreads the starting phase over the loop's
   limit cycle, so the hit count interpolates between the two whole-code steps and the one code of
   scatter narrows.

The first alone puts the calibrated LSB at 7.25 to 8.2 ps when the model's thresholds are the
transistors' (level 2 between 16 ps and one code's 10% to 14% above it, less d / 2). With the read
as now it is 6.8 to 7.7 ps at typical and 6.6 to 7.5 ps at slow, close to CI's 6.50 to 7.00 and 6.25
to 7.00 ps.

Every transistor figure in this note comes from hand runs on the schematic cells of commit c37387e
(estimated wire loads, no layout). The model figures come from scratch builds of the model and the
logic with a print of each trial, on parameter files written by hand as described above.
