# Bias cell did not start

The first `bias_cell` sat at 0.9 uA at every corner. M2's drain was on its own net instead of the
PMOS diode, so the loop was open and only the start-up device's leakage flowed. With M2 on the
diode it started, but at 34 uA a unit, three times too high. The pair runs near weak inversion,
where the current goes as VT over R rather than as 1 over R squared, so the resistor was lengthened
from 330 to 620 um and M1 widened to 6 um (550 um once the mirror moved to hv PMOS). Seen in a separate deck of the bias cell with a 1 us supply
ramp into five diodes.
