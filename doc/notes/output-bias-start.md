# Bias cell did not start

The first `bias_cell` sat at 0.9 uA at every corner. M2's drain was on its own net instead of the
PMOS diode, so the loop was open and only the start-up device's leakage flowed. With M2 on the
diode it started, but at 34 uA a unit, three times too high. The pair runs near weak inversion,
where the current goes as VT over R rather than as 1 over R squared, so the resistor was lengthened
from 330 to 620 um and M1 widened to 6 um (550 um once the mirror moved to hv PMOS). Seen in a separate deck of the bias cell with a 1 us supply
ramp into five diodes.

## With the capacitor on the mirror gate

The 8.3 pF from pg to vdd_cml (see the note on DCO flicker) moves no current once the cell runs,
but the start-up circuit must pull that charge off pg, and the loop's current grows slowly while
it is small. The capacitor also puts a pole of about 0.33 us on pg at the operating point, where
the loop gain is near one, so the last 10% takes about 0.8 us. MS4, an hv NMOS from pg to vss gated
by st, now pulls pg down while st is high. Hand runs of `benches/output_path_startup.sp` (supply
ramped over 5 us, ib_dco into a mirror diode, schematic), with ib_dco at 9 to 10 us the same in
every case (51.77, 42.38 and 68.13 uA at typical, slow and fast) but the capacitor alone at slow,
still settling there (42.31 uA):

| Corner | ib_dco within 1% from: without the capacitor (commit 0c5b498) | capacitor alone (084574d) | capacitor and MS4 (81dd6f4) |
|---|---|---|---|
| typical | 4.92 us | 7.10 us | 5.56 us |
| slow | 4.92 us | 8.52 us | 6.52 us |
| fast | 4.91 us | 5.90 us | 5.23 us |

Without the capacitor the cell follows the ramp. With it and MS4 it settles 0.2 to 1.5 us after
the supply is up, most of that the pole on pg, against the sequencer's bias wait of 2.64 us from
reset. MS4 at 0.5 um gave 5.94, 7.48 and 5.25 us, because st falls as soon as MS3 has lifted n1,
before a narrow pull-down has moved pg. The capacitor on the DCO's own output gate behind 25 kOhm
instead of on pg was no better (8.01 us at typical), since the same charge comes off pg through the
resistor. Without the capacitor the bias lines read about 0.9 ps more and the jitter row would miss
(hand run of the lines' noise, 8.96 against 8.07 ps). Whether the static line is within 1% at the
first band count with this start is for the transistor run of the bias start-up.
