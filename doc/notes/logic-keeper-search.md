# Keeper calibration against the rebuilt detector

Keeper calibration failed at typical on the rebuilt detector until the search was turned round.
In the logic bench (`signoff sim signoff/rufous_tick.toml logic --corner typical`, model
parameters fitted at typical on the schematic) the cal_success and jitter_start cases ended with
`cal_failed` set and the default keeper code 6, where they expect a code from 7 to 9.

## Cause

The sequencer's binary search looks for the lowest keeper code whose 16 ps step reads level 2 in at
most half the trials. That is the code we want only when the thresholds rise with the code, as they
did in the first detector. In the rebuilt detector a higher code gives more gain, so the thresholds
fall with the code. The model bench's fit at typical puts level 2 at these input times:

| Keeper code | 0 | 5 | 8 | 10 |
|---|---|---|---|---|
| Level 2 (ps) | 38.3 | 24.0 | 16.4 (interpolated) | 12.8 |

Every probe below code 8 reads level 2 in no trial, so the search walks down to code 0, finds no hit
there, and reports a gain too low everywhere. A model run with the keeper order of the fitted
thresholds mirrored (code k given the thresholds of code 15 - k) calibrates cleanly and picks code 7,
the mirror of code 8, which confirms that the search direction is the only fault.

## Fix

The search now runs over 15 - code, so it finds the highest code whose 16 ps step reads level 2
in at most half the trials, and the tests for a gain out of range at either end keep their meaning
(no code meets it, or even code 15 never reads level 2). With that change the logic bench gives
failures = 0 and cases = 14: cal_success picks code 8 and jitter_start code 9, against code 7 from
the pd_gain bench at typical. The difference comes from the model's thresholds, which interpolate
between the fitted codes 0, 5 and 10.
