# Bias cell did not start

The first `bias_cell` sat at 0.9 uA at every corner. M2's drain was on its own net instead of the
PMOS diode, so the loop was open and only the start-up device's leakage flowed. With M2 on the
diode it started, but at 34 uA a unit, three times too high. The pair runs near weak inversion,
where the current goes as VT over R rather than as 1 over R squared, so the resistor was lengthened
from 330 to 620 um and M1 widened to 6 um (550 um once the mirror moved to hv PMOS). Seen in a separate deck of the bias cell with a 1 us supply
ramp into five diodes.

## With the capacitor on the mirror gate

The 8.3 pF from pg to vdd_cml (see the note on DCO flicker) moves no current once the cell runs,
but the start-up circuit must now pull that charge off pg, and the loop's current grows slowly
while it is small. Hand runs of `benches/output_path_startup.sp` (supply ramped over 5 us, ib_dco
into a mirror diode, schematic, cells of commit 084574d against those of commit 0c5b498):

| Corner | ib_dco within 1% of its final value from, before | with the capacitor | Final ib_dco |
|---|---|---|---|
| typical | 4.92 us | 7.10 us | 51.77 uA in both |
| slow | 4.92 us | 8.52 us | 42.38 and 42.31 uA (still settling at 10 us) |
| fast | 4.91 us | 5.90 us | 68.13 uA in both |

Before, the cell followed the ramp. With the capacitor it settles 1.0 to 3.6 us after the supply is
up, which the sequencer's bias wait (2.64 us from reset) does not cover if reset is released as the
supply arrives. Two ways out were weighed by hand and not kept: an hv NMOS from pg to vss gated by
st (settled at 5.94, 7.48 and 5.25 us, because st falls before pg has moved), and the capacitor on
the DCO's own output gate behind 25 kOhm (8.01 us at typical, the same charge). Without the
capacitor the bias lines read about 0.9 ps more and the jitter row would miss (hand run of the
lines' noise, 8.96 against 8.07 ps). The start-up is open.
