# Closed-loop bandwidth above 10 MHz in the model

In bench `model` (model fitted at each corner from the schematics of commit e09c941, N = 11,
whose lock point has the largest DCO step, 5.0 ps a reference cycle a code at typical and 6.0 at
slow), the closed-loop -3 dB bandwidth with the acquisition gear held is 13.7 MHz at typical and
19.0 MHz at slow, so acq_bandwidth (at most 10 MHz) is missed. With the tracking gear held it is
7.4 and 10.2 MHz, which meets gear_ratio (0.544 and 0.536), but that ratio is not robust: the
first cut of the fit at typical gave 14.2 and 11.8 MHz (0.836). Both responses peak by about 10%
near 4 MHz.

The cause is the bang-bang gain near lock. The model's only noise is the reference's 0.2 ps of
period jitter, because the DCO's random jitter is not fitted yet, so in lock the phase error is
1.1 to 1.3 ps rms. That lies far inside the detector's first level (6.75 to 20 ps over the keeper
codes), where the detector gives only a sign, and its gain there is about 0.4/sigma half-LSB per
ps, some 2.5 times the 8 ps LSB that the filter's gains assume. The loop's own dither then sets
sigma, and sigma follows the proportional step, so the tracking gear's lower gains lower the
bandwidth by less than their own ratio, and by an amount that scatters from one run to the next.

The figure depends on the noise, so we ran the model by hand with a DCO jitter typed in for
the purpose (not a fitted value), one seed, 5 ms in lock, 256-cycle segments, N = 11, on the
first cut of the typical fit (commit c8b4a32):

| DCO jitter a DCO period | Acquisition | Tracking | Ratio |
|---|---|---|---|
| 0 (as fitted) | 14.1 MHz | 12.3 MHz | 0.87 |
| 0.05 ps | 12.5 MHz | 10.2 MHz | 0.81 |
| 0.1 ps | 10.8 MHz | 7.0 MHz | 0.65 |
| 0.2 ps | 7.3 MHz | 3.5 MHz | 0.48 |

Not fixed. The rows stay open until the DCO's jitter is fitted from the jitter bench's `.noise`
and impulse sensitivity, so that the model runs with the noise the circuit has. If the bandwidth
is still above 10 MHz then, the acquisition gains must be set for the bang-bang gain at the
lowest noise of the corner, not for the 8 ps LSB.

## On the redesigned DCO and detector

The figures above come from the first detector and DCO. With the keeper-width detector, the DCO
with the replica swing reference and the filter gains scaled to its measured 5.7 ps a code, the CI
run of commit 29afa71 gives 12.5 MHz in the acquisition gear at typical (N = 15) and a gear ratio
of 0.85, so both rows are missed there. A development run at fast with a 2.5 ns detector compare
period gave 6.7 MHz and 0.77. The cause is the same, and so is the next step: the DCO's jitter
from the jitter bench goes into the model, and if the bandwidth is still above 10 MHz, the
acquisition gains are set for the bang-bang gain at the lowest noise of the corner.

## With the DCO's white jitter from .noise and the ISF

The model bench now takes the DCO's white period jitter from the jitter bench's decks at the
corner (see the note on the model fit). At typical that is 0.666 ps rms a DCO period at the lock
point of N = 15 (bench model, typical, schematic, commit 9b2afd5, 24 kicks), about 3.6 ps
accumulated over a reference cycle. In lock the phase error is then 7.3 ps rms before the retarget
and 8.6 ps after it, about one LSB, so the detector works in its multi-level range and the
bang-bang gain no longer inflates the loop gain.

| Run | DCO jitter a period | Acquisition | Tracking | Ratio |
|---|---|---|---|---|
| CI run of 29afa71, typical | 0 | 12.5 MHz | 10.6 MHz | 0.85 |
| bench model, typical, 9b2afd5 | 0.666 ps | 3.69 MHz | 2.84 MHz | 0.77 |

Both rows are met at typical with the filter gains unchanged, and the acquisition figure lies near
the 4 MHz that the gains were designed for. The flicker part of the DCO's noise is not in the model,
and it would lower the gain near lock further, not raise it.

The same run shows what the noise does to the settling rows. With the DCO's jitter in every case
the phase error crosses 20 ps from its final value at random (6% of the cycles after the write),
so retarget_us read 59.0 us and retarget_drift_us 57.7 us, the length of the run after the write,
while the loop had relocked 1.0 to 1.2 us after the write. The settling cases therefore run on the
same fit with the DCO's jitter at 0, and the cold start and bandwidth cases keep it.

### Where the jitter is taken, and how far the figures move

The fit now takes the jitter at the first walk's lock point with 12 kicks, so that the kick run
starts early. That point can differ from the bandwidth case's own: at typical the first walk's
largest step a code lies at N = 13 (a 2.6 GHz ring, 0.821 ps a period) while the finer table puts
the bandwidth case at N = 15 (3.0 GHz). The model applies one jitter a period in every band, so the
bandwidth case then runs with about 1.24 times the jitter its own point would give, if the jitter
scales as the period to the power 1.5. The figures move a lot with it:

| Run (bench model, schematic) | DCO jitter | Phase error in lock | Saturated cycles | Acquisition | Tracking | Ratio |
|---|---|---|---|---|---|---|
| typical, 9b2afd5 (N = 15, 24 kicks) | 0.666 ps | 6.4 to 7.5 ps rms | 0 to 0.9% | 3.69 MHz | 2.84 MHz | 0.77 |
| typical, c0a6cb6 (N = 13, 12 kicks) | 0.821 ps | 7.6 to 8.6 ps rms | 0.9 to 2.4% | 5.97 MHz | 5.59 MHz | 0.94 |
| slow, e9dc76c (N = 9, 12 kicks) | 1.155 ps | 10.5 ps rms | 1.8% | 5.83 MHz | 5.95 MHz | 1.02 |
| fast, c0a6cb6 (N = 8, 12 kicks) | 1.149 ps | 8.8 ps rms | 0.3% | 4.11 MHz | 2.90 MHz | 0.70 |

The phase error and saturation are over seed 1 (slow, fast) or the three seeds (typical), in the
acquisition gear. With more noise the detector saturates more often, and a saturated cycle applies
the same 4-code slew in both gears, so the tracking gear's lower gains lower the bandwidth less.

The estimate itself also scatters, because its stimulus is the reference's own 0.2 ps of period
jitter, which is weak against the DCO's jitter in fb. A hand run of the model on the fit of the
c0a6cb6 typical run with the reference's jitter raised to 1 ps (25 times the stimulus power, still
a small part of the phase error) gave 6.04 and 5.11 MHz (ratio 0.85) where the bench's 0.2 ps gave
5.97 and 5.59 MHz, so the acquisition figure holds and the ratio moves by about 0.1.

acq_bandwidth is met at every corner. gear_ratio is met at fast and missed at typical (c0a6cb6) and
slow. Not fixed. The next steps, in order: take the jitter at the bandwidth case's own lock point
(or give the model a jitter that scales with the period, which the cold start at fast needs too,
see the note on the cold start out of lock), and give the bandwidth estimate a stronger stimulus.
The filter's acquisition gains were not changed, because the acquisition bandwidth is below 10 MHz
at every corner.

## At fast after the fb driver

With the buf_8 that now drives fb, the model's fitted divider delay at fast grew from 341 to 392 ps
at N = 16 (380 ps at N = 8), and the bandwidth case at fast (N = 8, three seeds) no longer crosses
0.707 near 6 MHz. In the CI run of commit 5ce969c the acquisition gear's transfer stays at 0.80 to
0.94 from 6.25 to 10.2 MHz and peaks at 1.25 and 1.66 at 13.3 and 15.6 MHz, so the -3 dB point reads
17.06 MHz. The tracking gear peaks at 1.90 at 15.6 MHz and reads 20.25 MHz, which makes the ratio
1.19. Before the driver (commit f97d167) the same case read 0.72 at 6.25 MHz and 0.82 at 13.3 MHz, so
5.94 MHz. Typical (4.47 MHz, ratio 0.63) and slow (9.12 MHz, 0.73) are met.

A peak of this size near a sixth of the reference points at a loop close to its stability edge at
N = 8 at fast, where the DCO's step a code is largest. Calibration at fast now also picks keeper code
9 rather than 8, a detector about 10% more sensitive, and the delay and the code were not separated.
Not fixed, and both rows stand in the pending list.

## With the code path's settling

The model's DCO now follows a new code through a first-order lag whose time constant the fit
measures on the DCO's own code steps (1.77 ns at typical, 2.22 ns at slow; see the note on the model
fit), and the reference carries white edge jitter from its -150 dBc/Hz floor (0.503 ps) in place of
0.2 ps of period jitter added to a running sum. The lag adds about 8 degrees of phase at 13 MHz, and
the bandwidth case now shows how close that brings the loop to its stability edge.

| Run (bench model, schematic, acquisition gear) | DCO jitter | Code step time constant | -3 dB | Peak |
|---|---|---|---|---|
| typical, ca1f3b9 (three seeds) | 0.612 ps | 1.765 ns | 5.87 MHz | none above 1.05 |
| same fit, hand run (two seeds) | 0.8 ps | 1.765 ns | 18.7 MHz | 2.9 at 13.3 MHz |
| same fit, hand run (two seeds) | 0.8 ps | 0 | 5.60 MHz | none above 1.0 |
| slow, a11570a (three seeds) | 1.238 ps | 2.223 ns | 17.62 MHz | 2.3 at 13.3 MHz |
| same fit, hand run (two seeds) | 1.238 ps | 0 | 5.33 MHz | 0.67 at 13.3 MHz |

Without the lag both corners sit near 5.5 MHz, as before. With it, the loop at slow and the loop at
typical with 30% more DCO jitter than fitted peak near 13 MHz, so acq_bandwidth and gear_ratio read
past the peak. Why more jitter brings the peak out was not traced; a likely path is the saturated
cycles, which apply the fixed 4-code slew whatever the gear. The lag itself is the code path's
settling that the note on the DCO code step settling records (63% in about 1.5 ns against the 0.7 ns
asked), so the remedy lies in the DAC and its replica loop, or in a lower proportional gain where the
DCO's step a code is largest.
