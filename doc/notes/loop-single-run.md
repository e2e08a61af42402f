# The single long loop run at typical

`make loop-single` runs the whole loop on transistors at typical in one transient: every analog
block, the kit buffers and the tile load, with the logic in d_cosim. It fits the model at typical
first (lock walk at N = 16 only, three workers), takes the keeper code from the logic's calibration
around that fit, presets band and code through the loop bench's preset fit, and releases the loop
with fb late by more than 40 ps. It passes when the last 20 or more of its 40 compared cycles hold
within the 20 ps lock window.

## Run on the second cut

Commit a20a497 (the DCO's second cut, transient decks on KLU), schematic, typical, on a machine
shared with other benches:

| Figure | Value |
|---|---|
| keeper code from calibration | 8 |
| preset | band 6, code 156.19 (table 154.88, +1.31 codes from the preset fit) |
| start error at the first compare | 47.3 ps |
| first cycle from which the error stays within 20 ps | 5 |
| cycles held within 20 ps at the end | 36 of 41 |
| count errors | 0 |
| sign errors | 4 |
| period jitter, peak to peak, in lock (noiseless) | 1.89 ps |
| power | 10.81 mW |
| CPU | 61.9 s of one core a reference cycle |

The error falls from 47 ps through -32 ps at cycle 4 (the detector saturates at 3.5 LSB both ways)
and is back inside the window at cycle 5. From cycle 13 on it sits between -1.8 and +3.8 ps,
with the detector answering half an LSB either way and the written code between 155 and 157.

The four sign errors are cycles 21, 22, 23 and 26, where the error reads 3.76 to 3.84 ps and the
detector still answers early (-0.5). The judge takes the detector's zero from the fit, +3.71 ps at
keeper code 8, so these errors lie 0.05 to 0.13 ps past it. Cycles 24 and 25 read +0.5 at 3.84 ps,
so on the whole top the detector flips within about 0.1 ps of the fit's zero. The loop's behaviour
is right and the judge's zero is 0.1 ps low. The loop bench's transistor run at typical judged 0
sign errors over its cycles in lock (bench loop by `signoff sim`, commit 0bac868), where no error
came this close to the zero.
