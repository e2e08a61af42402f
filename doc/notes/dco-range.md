# DCO: range over the corners

With the swing reference fixed (see the note on the slow corner), the first cut's sizes gave
1.011 GHz at band 0, code 0 at fast (limit 0.8) and 0.528 GHz at slow (dco bench). A swing that
follows ibias takes the bias cell's spread out of the frequency, but the corners still move the
range a lot, mainly by process (rppd, MIM and npn), then temperature and vdd_cml. Point decks at
band 0, code 0 (benches/dco_point.sp run by hand, first cut with the new reference) split the fast
corner's factor of 1.51 over typical like this:

| Change from typical | Factor |
|---|---|
| -40 C | 1.097 |
| ff process, bcs resistor, capacitor and npn, at 27 C | 1.304 |
| vdd 1.26 V, vdd_cml 1.89 V | 1.042 |

The top end at slow comes out at about 0.71 of typical. To cover 0.8 GHz at fast and 1.6 GHz at
slow with 32 codes to spare at each end, the typical range must span about 4.4 (out_max over
out_min), against 3.4 in the first cut.

## What was changed

The range is the DAC's span in each band times the product of the seven band steps. We widened
both:

| Size | First cut | Now | Effect |
|---|---|---|---|
| DAC base (units of 0.3 um by 1 um) | 1065 | 800 | band span from about 1.23 to 1.3 (fast) and 1.36 (typical) |
| band 0 segment (of the 4 um tail diode) | 1.12 um | 1.56 um | current steps of the segment domain |
| band 1 segment | 2.56 um | 3.16 um | |
| stage tail (tail diode ratio) | 16 um (4x) | 20 um (5x) | more current, so the caps could grow |
| replica tail | 8 um | 10 um | half a stage, as before |
| band capacitor | 6.8 um square | 7.75 um square | capacitor step between bands 3 and 4 |
| fixed capacitor | 5.5 um square | 5.8 um square | centres the range |

A smaller base raises the fine gain, because each code is a larger share of the current. Base 800
gives about 0.055% to 0.065% of frequency a code at the lock points, the figure that the
frequency plan designs the loop filter for (0.055%).

## Attempts

Each line is a set of point decks (band 0, code 0 at fast and band 7, code 511 at slow, run by
hand from benches/dco_point.sp) unless a bench run is named.

| Attempt | Fast, band 0 code 0 (GHz) | Slow, band 7 code 511 (GHz) | Typical range (GHz) | Outcome |
|---|---|---|---|---|
| base 800, band cap 7.3 um, fixed 5.9 um | 0.851 | 1.561 | 0.564 to 2.199 | both ends missed |
| base 700, band cap 7.6 um, fixed 5.5 um | 0.763 | 1.614 | 0.506 to 2.276 | no margin at slow |
| as above, band cap 8.2 um, fixed 5.2 um | 0.720 | 1.719 | | gap between bands 3 and 4 at fast (1.639 against 1.656) |
| band cap 7.6 um, fixed 5.4 um (dco bench, typical) | 0.789 (5.2 um) | 1.723 (5.2 um) | 0.511 to 2.324 | code margin 153, overlaps 33% and up, but fine gain 0.072% |
| base 900, segments 1.6 and 3.84 um, band cap 8.1 um, fixed 5.75 um | 0.736 | 1.687 | 0.490 to 2.374 | fine gain about 0.053%, steps too large for 25% overlap by estimate |
| base 850, segments 1.56 and 3.74 um, band cap 7.85 um | 0.748 | 1.649 | | |
| as above, buffer without its capacitors (dco bench, typical and fast) | 0.754 | | 0.494 to 2.316 | overlap of bands 1 and 2 17.4% at typical, 5.7% at fast, bands 5 and 6 0.95% at fast: the band 1 segment step too large |
| band 1 segment 3.16 um, band cap 8.1 um (dco bench) | 0.768 | | 0.503 to 2.313 | overlap of bands 3 and 4 15.4% at fast: the capacitor step grew with the smaller segment domain |
| base 800, band cap 7.6 um, fixed 5.5 um (dco bench) | 0.814 | | 0.534 to 2.389 | every overlap 27% or more at fast, but out_min missed at fast |
| band cap 7.75 um, fixed 5.8 um (dco bench) | 0.769 | 1.581 | 0.505 to 2.236 | taken: every overlap 27% or more, out_max missed at slow by 1.2% |

The figures of the last design at every corner are in the DCO design note.
