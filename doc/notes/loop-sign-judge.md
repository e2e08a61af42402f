# Sign of the correction in the transistor run

The row sign_errors asks for a correction of the right sign in every in-lock cycle of the
transistor run. The loop bench judges the correction that the logic applies, read from the logic
itself, against the phase error measured at the vdd/2 crossings of ref_in and fb.

## What the bench reads

The cosim wrapper brings two numbers of the loop filter out beside the status vector, on a vector
of their own (`filter`), and the transistor deck turns them and the code at the analog top's inputs
into node voltages in codes. All three are read 9 ns after each compared edge, after the falling
edge at which the logic sampled that compare.

| Signal | Where it comes from | Meaning |
|---|---|---|
| `word` | `filter[14:0]`, the filter's output (Q9.6) | code the filter asks for after this compare |
| `held_word` | `filter[29:15]`, the filter's integral register (Q9.6) | integral before this compare was added |
| `code` | `l_code0` to `l_code8` at the analog top | code written to the register bank |

A cycle's move is `word - held_word`, the part of the word that this compare's detector reading
adds (proportional and integral, `(KP + KI) d` when nothing clamps). The change from the last
cycle's word is not the right measure for a PI filter, because it also takes back the last
reading's proportional step. A reading of +1.5 LSB after +0.5 LSB raises the word, and +0.5 LSB
after +1.5 LSB lowers it while fb is still late. The written code alone cannot show the move either,
because the modulator's dither moves it by a whole code when the word moves by a fraction.

A cycle counts as a sign error when its move has the other sign than its phase error, or is 0, or
when the written code is neither the word's integer part nor the one above it (so a slip between
the filter and the bank counts too). Only cycles in lock (|error| within 20 ps) are judged. An
error between 0 and the detector's own zero, the fit's `pd_offset_ps` at the calibrated keeper
code, lies on the detector's other side and carries no sign. There is no other dead band; before,
every error below 12 ps was exempt and the sign was read from the detector's output.

## A planted sign slip

`tests/cases/loop/filter_sign_slip.patch` is a deliberate test bug: the filter's proportional term
takes the wrong sign. It was applied to a scratch copy of the tree outside git, the copy's d_cosim
library was built from it, and the transistor run alone was run there at the preset (band 6, code
166.786) and keeper code (9) of the typical run below, for four reference cycles after release.

The filter then moves the wrong way in every unsaturated cycle, so the run drifts out of lock.
Two cycles were in lock, and both count, so sign_errors is 2 and the row fails.

| Cycle | Error | Detector | Word | Held integral | Move |
|---|---|---|---|---|---|
| 0 | 12.38 ps | +1.5 LSB | 166.4688 | 166.7812 | -0.3125 |
| 1 | 16.56 ps | +1.5 LSB | 166.4844 | 166.7812 | -0.2969 |
| 2 | 20.68 ps | +2.5 LSB | 166.2969 | 166.7969 | -0.5000 |
| 3 | 24.74 ps | +3.5 LSB | 170.8594 | 166.8125 | +4.0469 |

From cycle 3 the detector saturates and the filter's fixed slew, which the slip does not touch,
takes over with the right sign. The run took 1208 s of ngspice CPU on the loaded machine. Its word
and held integral were decoded by the deck of commit 4c9fa87, which divided by 64 and then
multiplied by vdd (see below); the figures above are its recorded data divided by 1.44, with the
bench's own measurement, and the decoding is fixed in commit 07a62fb.

## First run at typical

Bench loop at typical (schematic, keeper code 9 from calibration), run from commit 905194c with the
model bench of commit ca1f3b9. The run printed sign_errors = 12. Eleven of them
were the deck's decoding slip: `/{64*vdd}` in a B source reads as `/64*vdd` in ngspice, so word
and held integral came out 1.44 times too large and no written code followed its word. With the
recorded data decoded as the fixed deck does, 11 in-lock cycles are judged and one is wrong.

| Cycle | Error | Detector | Move |
|---|---|---|---|
| 5 | 8.40 ps | +0.5 LSB | +0.1250 |
| 6 | 5.65 ps | +0.5 LSB | +0.1094 |
| 7 | 2.89 ps | -0.5 LSB | -0.1094 |
| 8 | 0.09 ps | -0.5 LSB | -0.1094 (within the zero, not judged) |
| 9 | -2.74 ps | -0.5 LSB | -0.0938 |

In cycle 7 the detector already reads fb early at +2.89 ps, while the fit gives its zero at
+1.50 ps at keeper code 9. The detector's zero in the loop therefore lies between +2.9 and +5.6 ps,
at least 1.4 ps late of the fit's. That matches the note on model agreement (section "Fix: a
buffer drives fb"), where fb through its buf_8 reaches the detector about 2.5 ps quicker than ref
at typical, while the model bench's detector deck drives both inputs alike, so its offset does not
hold that part. The row is missed by this one cycle. It is not
fixed. The fix lies in the fit (a detector deck driven as the loop drives it) or in equal input
paths at the detector, not in the judge.

## Fit driven as the loop

The fit now drives the detector as the loop does and takes every input at the vdd/2 crossings of
ref and fb (the note on the model fit, and the note on model agreement, section "Detector fit
driven as the loop"). Its zero therefore holds the difference of the two input buffers' delays that
the inverter-driven deck could not see. At typical the zero at keeper code 9, which the model holds
down to code 8, moves from +1.50 to +3.67 ps, and a bisection at code 8 itself puts it at +3.71 ps
(bench pd, commit 980feee, schematic).

Bench loop at typical on the schematics, commit 980feee, keeper code 8 from calibration, gave
sign_errors = 0 over 11 in-lock cycles, with no slip between the filter and the bank. This run
started 7.45 ps late against the CI run's 11.03 ps, so its path is not the same, but it meets the
same situation in cycle 9.

| Cycle | Error | Detector | Move |
|---|---|---|---|
| 7 | +5.18 ps | +0.5 LSB | +0.1250 |
| 8 | +5.72 ps | +0.5 LSB | +0.1094 |
| 9 | +3.10 ps | -0.5 LSB | -0.1094 (within the zero, not judged) |
| 10 | -0.94 ps | -0.5 LSB | -0.1094 |

In cycle 9 the detector reads fb early at +3.10 ps. Against the former zero of +1.50 ps that cycle
would have counted as a sign error. The run puts the loop's zero at code 8 between +3.10 and
+5.18 ps, and the fit's +3.67 ps lies between them. The row is met at typical in this run. Bench
loop was not run at slow or fast on this commit. Hand runs of the new fit on the schematics move the
zero from +1.50 to +0.68 ps at slow (code 9) and from +0.50 to +6.18 ps at fast (code 12).

In the CI run of commit a555e56 (clean clone, schematics, fit at keeper codes 8 and 11) the row is
met at all three corners: sign_errors is 0 over 11 in-lock cycles at typical (keeper code 8, fitted
zero +3.71 ps), slow (code 11, +0.68 ps) and fast (code 7, zero held from code 8 at +6.18 ps), with
no slip between the filter and the bank. The row has left the pending list.
