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
| band cap 7.75 um, fixed 5.8 um (dco bench) | 0.769 | 1.581 | 0.505 to 2.236 | every overlap 27% or more, out_max missed at slow by 1.2% |

## Second cut

The first cut missed out_max at slow by 1.2%, and 1.6 GHz needs about 2% more again to keep 32
codes inside band 7. The bottom at fast had about 4% to spare, so the range could not simply move
up: the span had to grow. Cascoding the DAC's sources (see the DAC carry note) also took 5.4% off
the DAC's full scale, and the base went from 800 to 760 units to keep each band's span and fine
gain.

We widened the range by the capacitor domain alone. A smaller fixed capacitor lifts every band, and
most of all the upper four, where it is the only capacitor. A larger band capacitor pulls the lower
four back down. Both move only the step between bands 3 and 4, so the other six steps stay as
they were, and their overlaps move only with the DAC's span (the worst at fast is now 24.6%, bands
6 and 7). The segment steps were left alone, because the pair of bands 5 and 6 was already the
worst overlap at fast (26.3%) in the first cut.

Each line is a pair of point decks (benches/dco_point.sp run by hand, read 4 ns after the first
edge). These read about 0.7% below the bench's sweep, which reads after a longer run (1.5696 against
1.581 GHz for the first cut at slow).

| Base, band cap, fixed cap | Fast, band 0 code 0 (GHz) | Slow, band 7 code 511 (GHz) | Outcome |
|---|---|---|---|
| 800, 7.75 um, 5.8 um, first cut | 0.7624 | 1.5696 | pair 3-4 overlaps 44.2% at fast |
| 800, 7.75 um, 5.8 um, cascoded DAC | 0.7568 | 1.5559 | top falls with the DAC's full scale |
| 760, 7.75 um, 5.8 um | 0.7356 | 1.5245 | |
| 760, 7.75 um, 5.4 um | 0.7703 | 1.6619 | |
| 760, 7.75 um, 5.5 um | 0.7614 | 1.6273 | |
| 760, 7.9 um, 5.5 um | 0.7447 | 1.6266 | pair 3-4 overlaps 23.3% at fast |
| 760, 7.8 um, 5.5 um | 0.7560 | 1.6271 | taken: pair 3-4 overlaps 28.6% at fast, 32.0% at typical, 35.3% at slow |

The dco bench on the design that was taken gives out_max 1.642 GHz at slow with N = 16 at code 457
of band 7 (54 codes from the top), and out_min 0.753 GHz at fast with N = 8 at code 97 of band 0.
The figures at every corner are in the DCO design note.

The point decks of this note loaded their code through the register bank at the first clock edge,
after an operating point at code 0, so they read a ring that was still creeping after a step of
several hundred codes: about 2% low at slow against a ring that holds its code from the start
(band 7, code 511: 1.6271 GHz here, 1.6584 GHz held, see the code path note). The dco bench now
reads held codes, so its out_max at slow is about 1% above the figure of the old sweep.
