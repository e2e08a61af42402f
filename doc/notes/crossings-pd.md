# Detector crossings

The pd_gain bench was run once at each of two crossings of process with the other end of the
temperature range, on the schematic detector with the follower generator and the C-PMOS bank.

| Crossing | tau | tau / 8 ps | Result |
|---|---|---|---|
| slow process, -40 C, vdd 1.14 V | 72.2 ps | 9.03 | Codes 8 and 10 stopped at the transient's operating point ("timestep too small" after gmin and source stepping), so the bench gave no figures. The other codes ran: 2g from 3.53 at code 0 to 8.12 at code 9, about 10% a code, so the calibrated code would be 10 with 5 codes left above. Resolve times at +-12 ps were 0.74 to 0.97 ns. |
| fast process, 125 C, vdd 1.14 V | 48.3 ps | 6.04 | Code 8, with 8 codes left below and 7 above. Steps 9, 9, 8 ps on both sides, sign flips at +-0.5 ps, saturated resolve 0.90 ns. 2g runs from 2.32 at code 0 to 17.80 at code 15, and the last step (14 to 15) is 23.6%, over the 20% limit. |

The operating-point failure at slow and -40 C is not fixed. It was not traced whether it is only a
convergence problem of the initial point (the loop bench's whole-top operating point has a similar
open item) or a second stable state of the generator with its inputs low, which a transient from a
given initial condition would tell.

The last step at fast and 125 C is the top of the bank, where the net current on r is smallest. It
is 8 codes away from the calibrated code at that crossing, but it breaks the 20% rule for the bank
as a whole, and it is listed as open.
