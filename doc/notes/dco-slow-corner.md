# DCO: /2 lost at the slow corner

At the slow corner (ss, 1.14 V and 1.71 V, 125 C) the first cut's sweep found the /2 output
crossing zero several times in each DCO period in every band, so no band could be measured. A
separate deck of one DCO with its /2 at band 0, code 0 showed the DCO itself running (1.26 GHz,
0.63 GHz after /2), but the replica held its drain at 1.50 V against a 1.71 V supply, a swing of
only 0.21 V, and the buffer gave 0.15 V on each side. cml_divide2 was designed for 0.3 V and
free-runs near 3 GHz with this input.

## Cause

The swing reference is the rppd resistor times a copy of the DAC's bias. The copy (M5 in
dco_replica) was a 0.5 um long hv_nmos on the gate of the DAC's 1 um long bias diode, both in weak
inversion, so their ratio moved with process and temperature. An operating-point deck of the DAC
and replica gave these reference currents against the bias current:

| Corner | ibias (uA) | reference (uA) | swing (V) |
|---|---|---|---|
| typical | 51.7 | 48.8 | 0.40 |
| slow | 42.4 | 22.6 | 0.21 |
| fast | 68.1 | 98.3 | 0.62, replica out of its range (reference 0.73) |

## Fix

The reference sink and the amplifier's two sinks (M5, M6, M9) are now made of the bias diode's
own 0.3 um by 1 um fingers (594 of them), so the copy is a fixed fraction of ibias at every
corner, and the rppd is 19.5 um long (about 10 kOhm) for 0.4 V at typical. The same deck now
gives a swing of 0.38 V at slow, 0.40 V at typical and 0.45 V at fast, with the replica drain
within 11 mV of the reference at band 0, code 0 and band 7, code 511.

A swing that follows ibias also takes the bias cell's spread out of the stage current over the
swing, so the frequency follows the rppd and MIM spread and the npn rather than the bias cell.

With this fix the first cut's sizes ran at slow with the /2 dividing cleanly in every band
(0.528 GHz at band 0, code 0, dco bench, slow), but the whole range moved up at fast (1.011 GHz at
band 0, code 0, from 0.834), because the fast corner no longer ran with the 0.62 V swing. The
range was then widened (see the DCO design note, Tuning).

## Remaining

After the range was widened, the lowest bands at slow run below 0.45 GHz at the /2 output, and
there cml_divide2 does not divide cleanly: its output crosses zero three times in some input
periods (dco bench, slow, bands 0 and 1 at low codes). The DCO's buffer output is clean there,
so the bench now reads the frequency at the buffer output and lists the points where the /2 does
not divide. No lock point lies there (0.8 GHz is the lowest output), but band search, which
compares bands at mid code, may count band 0 there at slow.
