# Keeper calibration against the rebuilt detector

Keeper calibration fails at typical on the rebuilt detector, and this is not fixed. In the logic
bench (`signoff sim signoff/rufous_tick.toml logic --corner typical`, model parameters fitted at
typical on the schematic) the cal_success and jitter_start cases end with `cal_failed` set and the
default keeper code 6, where they expect a code from 7 to 9.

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

The search must look for the lowest code that reads level 2 in more than half the trials, and the
test for a gain out of range at either end must swap with it. This is a change to the sequencer,
which has not been made. The cases keep their expectation of the code whose second level sits at
16 ps (code 8 of the fitted thresholds, the pd_gain bench reads code 7 at typical), and the logic
bench reports both as failures until the sequencer follows the detector.
