# Model agreement on the phase step

The row model_agreement compares the transistor run's response to its start error with the
real-number model's response to a phase step of the same size. Its figure is the largest difference
of the two phase-error sequences over the transistor run's compared cycles, as a percentage of the
step (the transistor run's first error).

## How the loop bench runs the model

The model's parameters come from runs that the loop bench makes at the corner anyway, plus two
short block runs of bench model's own decks, run beside the coarse fit on the core it leaves idle.

| Parameter | Source |
|---|---|
| `dco_mhz`, lock band | the preset fit's line at its two codes, and the coarse fit's codes 128, 256 and 384 scaled to meet that line at the lock point (the coarse fit reads the DCO early in its creep) |
| `dco_mhz`, other bands | the band scan at code 256 with the same scale, and codes 0 and 511 in the lock band's shape |
| `divider_delay_ps` | the divider at N = 16 (`benches/model_divider.sp`), written for every N |
| `pd_offset_ps`, `pd_threshold_ps` | the detector at the corner's keeper code (`benches/model_pd.sp`), written for every code |
| `ref_jitter_ps`, `dco_jitter_ps` | 0, as in the noiseless transistor run |

The case `model/cases/phase_step.case` starts the model cold at N = 16 with calibration skipped,
the keeper code written and the acquisition gear held (CTRL = 5), so that it locks in the same gear
as the transistor run's logic. At 300 us, long after lock (about 174 us), the DCO is pulled off by a
drift for 9 ns inside one reference cycle, which moves the next fb edge by the step and nothing
else. A first run without the drift gives the error that the step is added to, so both sequences
start from the transistor run's first error. The model's DCO takes a new frequency at the start of
its next period, so the step lands within one DCO period's worth of drift (0.9 ps off at fast). The
bench checks that the model is locked in the lock band and in the acquisition gear at the step.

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
