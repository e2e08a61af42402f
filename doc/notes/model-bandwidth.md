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

## Gains normalised by the table's slope

The filter's gains are now loop gains, the share of a phase error that the loop takes back in one
reference cycle, and the filter turns them into code words with the slope of the table entry that
the sequencer loaded last (`load_gain`, the entry's fraction of frequency a code in 2^-24). It
divides once after each load (16 reference cycles, see the note on the loop logic), so the loop no
longer runs faster where the DCO's step a code is larger. Over the lock points of the fits of the CI
run of commit 9475376 the step a code spans 488 to 629 ppm, and the table's slope, counted 48 codes
wide around each entry, matches the fitted DCO's local slope within 2.4% at every N and corner.

The gains were chosen on the discrete loop with one cycle of latency and the code path's lag. A code
step moves the phase of its first cycle short by the settling time constant plus the divider's delay,
which lands in the next cycle, so the DCO term is `(1 - a) z^-2 + a z^-3` with `a` = 0.18, 0.23 and
0.30 at fast, typical and slow (1.37, 1.75 and 2.22 ns of settling, 0.38, 0.53 and 0.73 ns to fb).

| Gear | g_p | g_i | -3 dB at typical | Phase margin (fast to slow) | Gain margin | Peaking |
|---|---|---|---|---|---|---|
| acquisition | 0.25 | g_p^2 / 8 | 8.5 MHz | 58.7 to 57.0 deg | 11.3 dB | 1.0 dB |
| tracking | 0.17 | g_p^2 / 8 | 4.6 MHz | 66.5 to 65.3 deg | 14.7 dB | 0.8 dB |

The integral is g_p^2 / 8 rather than the first design's g_p^2 / 4, which keeps the acquisition gear
above 55 degrees with the lag. In absolute terms it is still 37% faster than before, so an entry
error is learnt sooner than with the old gains.

### Where the peak near 15 MHz comes from

With the latency alone the loop's phase reaches -180 degrees at 16.7 MHz, a sixth of the reference,
where a proportional gain of 1.0 a cycle makes it oscillate. The code path's lag and the divider's
delay move that crossing to 15.0, 14.6 and 14.0 MHz at fast, typical and slow, and lower the critical
gain to 0.97, 0.95 and 0.92. Every peak recorded above (13.3 to 15.6 MHz) lies at or just below these
crossings, so they are the loop at its stability edge, and a longer delay to fb brings the edge closer and lower.
Two things near lock can raise the effective gain that far. The detector's first level acts as a
bang-bang detector whose gain grows as the phase noise falls (about 0.4 LSB per rms error), and the
saturated slew of 4 codes moves 20 to 25 ps a cycle against an error just past level 3 (22 to 25 ps),
an equivalent gain near 1 on its own.

The first path was traced on the typical fit of the CI run of commit 9475376 with the new gains, by
hand runs of the model bench's bandwidth case (three seeds) with the DCO's jitter changed in the
parameter file:

| DCO jitter a period | Phase error in lock | Detector gain near lock | Acquisition | Tracking | Peak |
|---|---|---|---|---|---|
| 0.591 ps (as fitted) | 5.1 ps rms | 1.08 | 9.14 MHz | 4.67 MHz | 1.18 at 3.9 MHz, a single bin |
| 0.3 ps | 3.0 ps rms | 1.24 | 11.35 MHz | 5.06 MHz | none above 1.09 |
| 0 | 1.8 ps rms | not fitted | 22.1 MHz | 18.9 MHz | 2.2 at 12.5 MHz |
| 0, code path settling at 0 | 1.9 ps rms | not fitted | 47.2 MHz | 19.2 MHz | 1.4, broad, 7 to 17 MHz |

The detector's gain near lock is the factor on the design's gains that best fits the measured
transfer with the discrete loop above. With no DCO jitter the phase error shrinks to the loop's own
dither, the bang-bang gain roughly doubles, and the peak comes out just below the crossing. With
the lag removed as well it spreads out and drops, which is the lag's part. At the fitted jitter the
loop keeps 10.6 dB of gain margin with the gain it sees, and no bandwidth case of the runs below
saturated in more than 1.1% of its cycles, so the slew's path stays rare. Note that halving the
DCO's jitter already lifts the acquisition gear past 10 MHz, so a quieter DCO will need the
acquisition gains lowered with it.

### How the tracking gain was chosen, and how far the estimate moves

The architecture aims the tracking gear at about 6 MHz, a gear ratio near 0.7. The bench's estimate
of either gear moves by several MHz when a gain moves by a few percent, because the transfer stays
between 0.6 and 0.8 from 5 to 10 MHz and single bins near 2 to 4 MHz scatter by 0.1 to 0.3 between
seeds (tones of the loop's own noise, likely the modulator's, against a stimulus of 0.5 ps). Hand runs of the
bandwidth case on the fits of the CI run of commit 9475376, seeds 1 to 3, with the gains of the RTL
changed for the run:

| Acquisition g_p | Tracking g_p | Typical: acquisition, ratio | Slow | Fast |
|---|---|---|---|---|
| 0.25 | 0.19 | 9.58 MHz, 0.549 | 4.27 MHz, 0.658 | 6.03 MHz, 0.448 |
| 0.25 | 0.18 | 9.53 MHz, 0.542 | 4.12 MHz, 0.854 | 5.65 MHz, 0.488 |
| 0.25 | 0.17 | 9.14 MHz, 0.511 | 4.10 MHz, 0.677 | 5.85 MHz, 0.394 |
| 0.25 | 0.16 | 9.14 MHz, 0.505 | 4.18 MHz, 0.644 | 5.84 MHz, 0.460 |
| 0.24 | 0.19 | 5.53 MHz, 0.805 | 4.30 MHz, 0.787 | 5.51 MHz, 0.829 |
| 0.235 | 0.175 | 8.81 MHz, 0.594 | 4.10 MHz, 0.849 | 5.07 MHz, 0.585 |
| 0.23 | 0.17 | 7.84 MHz, 0.640 | 6.54 MHz, 0.744 | 3.16 MHz, 0.850 |

Every integral gain is g_p^2 / 8. The tracking gear of 0.17 is the highest that met gear_ratio at all
three corners in these runs, so it was kept, and the tracking bandwidth stays below the 6 MHz aimed
at. The same gains with seeds 4 and 6 read 7.20 MHz and 0.62 at typical but 2.06 MHz and 0.97 at
slow, so gear_ratio at slow is met with the bench's seeds and not with every draw. Seed 5 gives
|H| of 2 to 12 below 4 MHz at slow and typical, which no loop of this kind can do, so its runs carry
something that correlates with the reference's jitter, perhaps the DCO's random stream. That was not
traced. The bandwidth estimate needs a stronger or longer stimulus before its rows can be read to
better than a few MHz.

### Results

Bench `model` at each corner on the RTL and benches of commit 0239c53 (`signoff sim
signoff/rufous_tick.toml model`, model fitted at the corner from the schematics; each fit came out
identical to that of the CI run of commit 9475376), against the CI run of commit a555e56 with the
fixed gains:

| Figure | Typical | Slow | Fast | CI run of a555e56 | Limit |
|---|---|---|---|---|---|
| acq_bandwidth_mhz (N) | 9.14 (10) | 4.10 (8) | 5.85 (8) | 4.04, 2.39, 3.22 | at most 10 |
| tracking gear | 4.67 MHz | 2.78 MHz | 2.31 MHz | 1.85, 2.16, 2.77 MHz | |
| gear_ratio | 0.511 | 0.677 | 0.394 | 0.458, 0.904, 0.861 | at most 0.8 |
| retarget_us | 0.705 | 0.825 | 0.445 | 0.845, 0.885, 0.515 | at most 2 |
| retarget_drift_us | 0.725 | 0.725 | 0.435 | 0.905, 0.935, 0.565 | at most 2 |
| entry 4 codes, late: settled, locked (us) | 1.355, 1.895 | 1.385, 1.855 | 1.175, 1.905 | 1.905, 2.425 at typical | |
| cold_start_us | 188.3 | 204.4 | 199.7 | 188.8, 201.6, 208.7 | none |

Both rows are met at every corner. The detector's gain near lock, fitted as above, is 1.08 at
typical, 0.66 at slow and 0.78 at fast in the acquisition gear, where the phase error in lock is 5.1,
10.3 and 7.1 ps rms, so the corners' bandwidths still differ by the detector and not by the DCO. The
model cases took 261, 265 and 229 s of CPU against 272, 242 and 235 s before, so the bench costs no
more. The 13-code entries still fall back to frequency acquisition once, as before.

Bench `loop` at typical on the same commit keeps its rows: calibration picks keeper code 8, the
settling run starts 53.1 ps off and locks in 47 cycles, and the transistor run, whose d_cosim logic
has no slope loaded and so runs the gains of the nominal 570 ppm (569 ppm in the table at N = 16),
gives no count or sign error and 0.59 ps of period jitter. model_agreement reads 98.6% against 111.2%
in the CI run of commit a555e56 and stays open. At slow and fast the DCO's slope at N = 16 is 500 and
488 ppm, so there the transistor run's loop, with its words from 570 ppm, ran 12% and 14% slower
than the model's. The loop bench now hands the table's slope at its preset to the d_cosim logic
(its `slope` vector), so both of its decks run the words that a table entry gives.

## Bandwidth by a fit of the discrete loop

Reading the first bin under 0.707 of the 0.78 MHz bin let one noisy bin set the figure. The
transfer sits at 0.6 to 0.8 from 5 to 10 MHz and single bins scatter by 0.1 to 0.3 between seeds, so
seeds 4 and 6 read 2.06 MHz and 0.97 at slow where seeds 1 to 3 read 4.10 MHz and 0.68. A stronger
stimulus is no way out, because the bang-bang gain near lock follows the phase noise, and a larger
reference jitter would change the gain being measured. The stimulus therefore stays the reference's
own edge jitter (0.503 ps from its -150 dBc/Hz floor), and the estimate now fits the loop instead of
reading a bin.

The bench still averages the cross-spectrum of fb against the reference over the three seeds,
128-cycle segments from 320 us on. A run that left lock in that span (locked low, or the sequencer
out of its locked state in any cycle) is dropped and named in the log, and the bench fails when no
run is left. The mean transfer is then fitted with the discrete loop

  L(z) = k (g_p + g_i / (1 - 1/z)) ((1 - a) z^-2 + a z^-3) / (1 - 1/z),  H = L / (1 + L),

where g_p and g_i are the held gear's gain words over 2^16, read from the logic's parameters, and
a is the code path's settling time constant plus the divider's delay at that N, over the reference
period, both from the same run's parameter file. A code captured one cycle after its compare loses
that much of its first cycle's phase, which lands a cycle later (see gains normalised by the table's
slope above). Only the detector-gain factor k is free. It absorbs the detector's real LSB against the
8 ps that the gains assume and the bang-bang gain near lock. The fit takes the complex difference
over every bin up to 20 MHz (25 bins) alike, and a best k at either end of 0.02 to 20 fails. The
figure is the -3 dB point of the fitted loop, the last frequency below half the reference where
|H| is at least 0.707. The loop is type II, so the fitted H is 1 at low frequency and no bin is
needed to normalise.

The tests give the fit a transfer of known bandwidth with 0.15 of complex noise on every bin and
read it within 10% in both gears. A loop with twice the bandwidth reads twice as wide, a simulated
loop with a DCO random walk as strong as the stimulus reads within 10%, a run that left lock is
dropped, and a garbled or missing trace fails (`tests/test_model_measure.py`,
`tests/test_model_bench.py`).

### Results

Model fitted at each corner from the schematics, logic with the lock criterion of the note on the
cold start out of lock. Fast is bench model on commit 00c3e16. Slow is bench model on commit 67064cb,
whose fit is that of 00c3e16 (both fit the DCO's jitter at N = 8 and 16 there), with its cases run
again by hand on that fit with the model of commit 6f5d9ea. Typical is the fit of bench model on
commit 6f5d9ea, which took the jitter at N = 16 alone, with the jitter at N = 8 from a hand run of
the bench's `dco_noise` at the lock point that commit 00c3e16 places (band 2, code 217) and the cases
run by hand on that file. In the bench run of 6f5d9ea itself one tracking-gear model run was stopped
by a signal from outside (empty log, the same run by hand finished), so that run printed no
bandwidth.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| bandwidth case N | 10 | 8 | 8 | |
| acquisition: -3 dB, detector gain, rms misfit | 5.16 MHz, 0.72, 0.10 | 3.40 MHz, 0.51, 0.15 | 6.03 MHz, 0.81, 0.11 | acq_bandwidth at most 10 MHz |
| tracking: -3 dB | 3.14 MHz | 2.39 MHz | 4.22 MHz | |
| gear_ratio | 0.609 | 0.702 | 0.701 | at most 0.8 |
| slow, bench run of 67064cb with its own model | | 3.36 MHz, 0.715 | | |
| typical, jitter of N = 16 alone (6f5d9ea) | 6.34 MHz, 0.528 | | | |

Both rows are met at every corner with the bench's seeds 1 to 3. The fit follows the measured bins
within 0.08 to 0.16 rms, against single bins that scatter by up to 0.3, and the detector gain near
lock falls with the DCO's jitter at the bandwidth case's point (0.89, 1.6 and 1.3 ps a period at
typical, slow and fast).

The seeds still move the figure more than the fit's own error. Seeds 4, 5 and 6 on the slow fit
(hand runs, model of 6f5d9ea) read 4.32 MHz in acquisition and 4.48 MHz in tracking, a ratio of 1.04,
against 3.40 MHz and 0.70 with seeds 1 to 3. Each seed alone reads 4.63, 4.47 and 3.35 MHz in
acquisition and 2.66, 5.33 and 2.78 MHz in tracking, so seed 5's tracking run sets most of it, the
seed whose runs gave |H| of 2 to 12 below 4 MHz before. Something in those runs still correlates
with the reference's jitter, and it was not traced, so gear_ratio at slow is met with the bench's
seeds and not with every draw.
