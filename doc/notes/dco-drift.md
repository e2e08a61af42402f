# DCO: drift of a fixed band and code

Band search picks a band at start-up, and the loop then holds lock with the code alone. The band
must keep its lock code from -40 to 125 C and over vdd_cml 1.71 to 1.89 V, so the dco bench
measures the drift of each lock point's band and code at the corner's process: the output
frequency at the four combinations of temperature and vdd_cml, converted to codes with the fine
gain at the lock point. The spread of those code moves is the drift that every lock code must keep
in reserve from both ends of the code range, and the figure drift_reserve_codes is the code margin
left after it (project row drift_reserve, min 0).

## Figures

From the dco bench at typical (N = 8 at band 2, code 218, 0.799 GHz, 595 ppm a code), as a
change of the output frequency:

| | vdd_cml 1.71 V | vdd_cml 1.89 V |
|---|---|---|
| -40 C | +4.3% | +14.4% |
| 125 C | -11.2% | -5.1% |

The drift is about 26% of frequency: 430 codes at N = 8 and 473 at N = 16 at typical, 350 and 432
at fast (dco bench, fast). A band spans about 33%, so no band and code can hold it, and
drift_reserve_codes is -232 at typical and -283 at fast. At slow N = 16 has no lock code, so the
bench gives no drift figure there.

After the second cut of the range (cascoded DAC, new capacitors), the dco bench gives a drift of
422 and 476 codes at typical (N = 8 in band 2, N = 16 in band 6), 446 and 554 at slow and 331 and
443 at fast, so drift_reserve_codes is -295, -499 and -309. Slow now has lock codes and so a figure.
Its top lock point sits at code 457, where a code is worth least (0.049%), which makes its drift the
largest in codes.

The dco bench now reads every frequency on a DCO that holds its code from the operating point on
(see the DCO note), so the lock codes no longer lag the settled curve. At slow they fall 13 and 20
codes lower (band 4 at code 117, band 7 at code 437), which leaves N = 16 with 74 codes of margin
instead of 54. Commit 708c021 gives:

| Corner | Lock points (band, code) | dco_drift_codes (N = 8, N = 16) | drift_reserve_codes |
|---|---|---|---|
| Typical | 2, 225.7 and 6, 172.5 | 427, 467 | -294 |
| Slow | 4, 117.4 and 7, 436.7 | 444, 533 | -458 |
| Fast | 0, 94.5 and 3, 375.4 | 327, 422 | -287 |

## Cause

Temperature moves the frequency by about 16% from -40 to 125 C, and vdd_cml by 7% to 10% over
its range. We have not split either term by device. The replica holds the swing, so the supply
term must come from current: the likely sources are the stage tails (0.3 um lv_nmos), whose drain
moves with vdd_cml while the tail diode's does not, the bias cell's output and the DAC's summing
mirror. The temperature term is the ring's own (npn charge and triode loads), which the swing
reference does not cancel.

## Not fixed

Not fixed in the circuit. A supply term of this size calls for cascoded or longer stage tails and a
cascoded summing mirror, and the temperature term for a reference current with a set temperature
coefficient. Even then the drift must come down by more than a factor of ten before a band can
hold it with margin. The logic now answers it at the system level: when the integral comes within
9 codes of either end of the code range in lock, it moves the loop to the neighbouring band and
relocks there (band move note). The row measures the reserve of a fixed band and code, so it stays
in the pending list with its best figure.
