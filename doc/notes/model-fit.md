# Model fit and the model bench

The bench `model` (`benches/model.py`) fits the block parameters of the real-number model on
transistors at the corner, writes them to `model_params.txt` in its run folder, builds the
closed-loop model with `make model`, and runs it on the cases in `model/cases/`. Every figure
that it prints comes from the model, and every fitted value from the schematics at that corner.
ngspice runs one deck at a time.

## Fit

Each block has its own deck, which the bench fills with the corner's header and cells and a few
`.param` values. Two ngspice processes run at once, one thread each, every run in a folder of its
own.

| Block | Deck | What runs | Parameters |
|---|---|---|---|
| DCO | `benches/model_dco.sp` | `dco` with its CML /2, converter and an inverter as load, from the bias cell; band and code walk through slots of 10 ns or more and are captured by the DCO's own register bank | `dco_mhz`, from the crossings of the DCO output from 8 ns after each capture to the next |
| DCO noise | the jitter bench's `jitter_dco.sp` and `jitter_noise.sp` | 24 charge kicks at the lock point of the bandwidth case, then `.noise` at five held bias points | `dco_jitter_ps`, white period jitter a DCO period |
| divider | `benches/model_divider.sp` | `divider` behind the real CML /2, driven by CML levels at 2N x 100 MHz through 500 ohm, at N = 8, 12 and 16 | `divider_delay_ps`, from the /2 output's rising edge that launches the retiming clock edge to fb, linear in N between |
| detector | `benches/model_pd.sp` | `phase_detector` with its keeper code through kit buffers, fb 1.5 ps later at each compare, compares of 4 ns with a 5 ps step limit, at keeper codes 0, 5, 10 and 15 | `pd_offset_ps` (mean of the sign flips), `pd_threshold_ps` (half the distance between the up and down flips of a level), log-linear in keeper code between |

The DCO walk runs twice: every band at codes 0, 256 and 511, then codes 128 and 384 in every band
that holds a lock point of N = 8 to 16 (the band whose mid-code frequency is nearest, as band
search picks it). Each walk is split into its lower and upper bands, which run side by side. The
first slot of each walk is a spare for the ring's start-up.

A slot is 10 ns unless its band is too slow for that. The window from 8 ns after the capture to the
next capture must hold six crossings of the DCO output, and at slow the lower bands run at 0.7 to
1.2 GHz, so they hold two to four. A setting that reads fewer than six is walked again in a slot
sized from a rough frequency (the crossings from 2 ns after its capture), 11 to 14 ns at slow, and
the fine walk sizes each band's slots from its code 0. The 8 ns of settling are kept in every slot.

The detector's end codes (0 and 15) run first, from -60 ps in 81 compares, or from -120 ps in
3 ps steps where a threshold lies beyond 60 ps. Codes 5 and 10 then sweep only 1.3 times their
level 3 either side of the offset, which the ends predict log-linearly, and fall back to the wide
sweeps if a threshold still lies outside. At typical the prediction lies within 18% of the first
cut's fitted level 3.

The DCO's white period jitter comes from the jitter bench's own functions, run at the lock point
of the bandwidth case (the N with the largest DCO step a code, as the first walk finds it) rather
than at 1.6 GHz, which slow cannot reach. The kick run uses 12 kicks where the jitter bench uses 24,
which halves its 6 minutes. With white current noise weighted by the ISF, `white_terms`, the phase diffuses as
`white_terms / 2` rad^2 a second, so one DCO period of T gathers `white_terms T / (2 (2 pi f)^2)`
of time variance. The flicker part, which dominates the jitter bench's estimate, is left out,
because the model's DCO has white period jitter only. The reference's jitter is the input's own
0.2 ps.

Note that the tail DAC settles slowly after a capture. At slow the frequency still moves by about
1% in the fifth nanosecond after a 256-code step (time constant about 1.7 ns), so the first cut of
the fit, which read each code 4 ns after its capture, gave tables whose local slope changed by a
factor of four from one segment to the next. A retarget at slow after a -1% drift then landed far
enough off to fall back to band search, and had not relocked 10 us after the write. The fit now
reads each code 8 ns after its capture. The values are held-code values, not values under the
loop's own conditions (code path toggling, modulator dithering), which the loop bench found 0.5%
apart.

At fast, keeper code 15 stopped with "timestep too small" until the detector deck got a 1 Tohm
shunt on every node (see the note on the detector fit at fast).

## Run time

Two ngspice processes run at once, one thread each. CPU is that of the bench's child processes
(ngspice, the model build and the model runs), wall time from the start of `signoff sim` to its end.

| Run (bench model, schematic) | Fit CPU | Whole bench CPU | Wall |
|---|---|---|---|
| typical, 9b2afd5 (24 kicks) | 30.1 min | 31.9 min | 20.6 min |
| typical, c0a6cb6 | 24.0 min | 25.5 min | 14.3 min |
| slow, e9dc76c | 34.4 min | 35.7 min | 19.4 min |
| fast, c0a6cb6 | 23.6 min | 24.5 min | 13.2 min |

At typical (c0a6cb6) the detector takes about 12.6 minutes of CPU (4.1 and 4.0 for the end codes
at 81 compares, 2.8 and 1.7 for the middle codes on their narrower sweeps), the DCO walks about 8.3
(the first walk 2.3 and 2.4, the second walk of the slow bands 1.4, the fine walk 1.0 and 1.25), the
DCO noise 2.8 and the dividers 0.3. The fit went from about 27 minutes of wall time at typical to 14,
but its CPU stays near 24 minutes against the 10 planned, and at slow, where the lower bands need longer
slots and code 0 needs the wide detector sweep, it is 34.

## Fitted parameters

Bench `model`, schematics of commit e09c941, DCO frequency in MHz:

| Band | Typical, code 0 | 256 | 511 | Slow, code 0 | 256 | 511 |
|---|---|---|---|---|---|---|
| 0 | 1345.1 | 1526.3 | 1700.1 | 1256.4 | 1442.0 | 1625.2 |
| 1 | 1496.6 | 1699.9 | 1889.6 | 1404.7 | 1618.9 | 1820.8 |
| 2 | 1781.0 | 2015.9 | 2243.6 | 1693.7 | 1946.0 | 2194.3 |
| 3 | 2089.6 | 2370.7 | 2632.2 | 2016.9 | 2328.7 | 2613.8 |
| 4 | 2419.5 | 2731.9 | 3031.9 | 2208.7 | 2516.2 | 2822.7 |
| 5 | 2680.1 | 3031.8 | 3355.8 | 2455.1 | 2813.5 | 3145.6 |
| 6 | 3169.7 | 3569.0 | 3951.3 | 2936.7 | 3352.7 | 3757.6 |
| 7 | 3694.1 | 4164.1 | 4595.1 | 3468.6 | 3973.0 | 4425.8 |

Codes 128 and 384 are fitted too in bands 0 to 5 at typical and 1 to 6 at slow. The other blocks:

| Parameter | Typical | Slow |
|---|---|---|
| divider delay at N = 8, 12, 16 (ps) | 454.6, 465.1, 470.9 | 629.3, 642.9, 651.5 |
| sign flip at keeper 0, 5, 10, 15 (ps) | +0.75, +2.25, +3.75, +5.25 | +2.25, +3.75, +5.25, +7.50 |
| levels 1, 2, 3 at keeper 0 (ps) | 6.75, 11.25, 14.25 | 9.75, 16.50, 21.75 |
| levels at keeper 5 | 11.25, 18.75, 24.00 | 15.75, 26.25, 33.00 |
| levels at keeper 10 | 15.00, 26.25, 32.25 | 21.00, 36.00, 46.50 |
| levels at keeper 15 | 20.25, 33.75, 41.25 | 27.00, 46.50, 60.00 (swept to 120 ps) |

The sign flips on a 1.5 ps grid, and the model takes their mean (+3.0 ps typical, +4.7 ps slow).
The fit takes 598 s of CPU at typical and 565 s at slow, and the whole bench 666 s and 632 s.

## Cases

| Case | What it does | Figure |
|---|---|---|
| `cold_start` | reset, release at 0.05 us, band search and table for N = 8 to 16, lock at 1.6 GHz, calibration, relock | `cold_start_us`, release to the last rise of locked |
| `retarget` | cold start with TARGET = 10, then TARGET = 12 at 300 us | `retarget_us`, write to the last cycle whose phase error lies over 20 ps from its final value (mean of the last 64 cycles) |
| `retarget_drift` | the same, with a 1% drift ramped in over 100 us after the table is filled, at +1% and -1% | `retarget_drift_us`, the worse sign |
| `entry_error` | the retarget with the new band drifted at the write so that the entry lands 4 or 13 codes above lock, first fb edge one output period (833 ps) early or late | `entry4_early_settle_us` and the like, with lock times |
| `bandwidth` | lock at the N whose lock point has the largest DCO step a code, CTRL holding one gear, 10 ms in lock, three seeds | `acq_bandwidth_mhz`, `gear_ratio` |

The bandwidth is the -3 dB point of fb's phase against the reference's phase, from their
cross-spectrum over the reference's own jitter (128-cycle Hann segments, half overlapped, averaged
over the seeds), against its value in the lowest bin. The reference's phase is read from the
trace's edge times, so no stimulus is added that could set the bang-bang gain itself.

## Results

Bench `model`, model fitted at each corner from the schematics of commit e09c941:

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| retarget_us | 0.325 | 0.325 | no figure | at most 2 |
| retarget_drift_us (worse of +1% and -1%) | 0.315 | 0.315 | no figure | at most 2 |
| acq_bandwidth_mhz (N = 11) | 13.7 | 19.0 | no figure | at most 10 |
| gear_ratio | 0.544 (tracking 7.4 MHz) | 0.536 (tracking 10.2 MHz) | no figure | at most 0.8 |
| cold_start_us | 187.2 | 190.1 | no figure | stretch, none |
| entry 4 codes, early: settled, locked (us) | 1.44, 2.05 | 1.34, 1.80 | | |
| entry 4 codes, late: settled, locked (us) | 1.77, 2.40 | 1.74, 2.36 | | |
| entry 13 codes, early: settled, locked (us) | 25.9, 26.6 | 26.2, 26.8 | | |
| entry 13 codes, late: settled, locked (us) | 25.9, 26.7 | 26.3, 26.9 | | |

The table puts N = 10 at code 238 of band 2 and N = 12 at code 285 of band 3 at typical (309 and
326 at slow), all near mid-band, so the case of two lock codes at opposite ends of their bands
does not arise from the fitted tables. A 1% drift moves them by about 22 codes either way. The
table's own entry for N = 12 lands within 0.6 codes of lock, and the entry cases land 4.05 and
12.90 codes above lock at typical (4.24 and 13.11 at slow). With 4 codes the loop stays in phase
acquisition and its phase settles within the retarget row's 2 us in every case, but the locked
flag comes 2.05 to 2.41 us after the write (205 to 241 cycles), later than the 140 cycles the
design review asked of the model. With 13 codes the sequencer falls back to frequency acquisition
once and relocks after about 26 us.

The bandwidth estimates scatter: at typical the first cut of the fit, whose table differed by a
few tenths of a percent, gave 14.2 MHz and a tracking bandwidth of 11.8 MHz (ratio 0.84), where
this fit gives 13.7 and 7.4 MHz. The responses peak near 4 MHz and again near 10 MHz, so the
first crossing of 0.707 moves with small changes.

## Bench pd

The bench `pd` runs the same script in its pd mode (`benches/model.py pd`). It makes the fit above
but for the DCO noise runs, because calibration needs the DCO table and the detector's thresholds
and the noise runs cost about 6 minutes of one core (the model then carries no DCO jitter in this
mode). It then runs the case
`calibrate` on the model: start-up with TARGET written in the bias wait, band search, lock, keeper
calibration and relock, with the keeper code, `cal_failed` and `locked` printed at 300 us. The
target is N = 16, or the highest N with a lock code where 1.6 GHz lies outside the fitted DCO (slow).

At the code that calibration leaves, the detector is simulated on transistors with the pd_gain
bench's own deck and function (`pd_gain.sp`, 4 ns compares), first in 1 ps steps over 1.3 times the
fitted level 3 either side of the offset, then in 0.25 ps steps over 1.5 ps around each of the
eight flips, two runs at once. Each step between neighbouring thresholds (three up, three down) is
printed as `lsb_ps`, from the 0.25 ps thresholds.

The first run of bench pd at typical (commit 02c0886) stopped in the fine
sweeps: at keeper code 8, up0 read 1, 0, 1, 1, 1, 1, 1 from +0.75 ps in 0.25 ps steps, so the output
changed twice. Near its threshold the sign comparator dithers over a quarter picosecond, and the
first compare of a run starts from the operating point rather than from a neighbouring compare.
Each fine run now begins with one compare that is dropped, and its threshold counts the compares on
the low side, which gives the midpoint of a clean change and the mean position of a dithered one.

The second run at typical (commit 3d7487d) stopped in the fine run of dn2 with "timestep too small"
at 16.98 ns, at node vss#branch, the kind of stop that the model's detector deck met at fast (see
the note on the detector fit at fast). The pd_gain bench's deck carries no node shunt and is not
edited here, so a fine run that stops that way is repeated once with one more lead-in compare,
which moves every source corner in time, and the extra compare is dropped as well.

The third run at typical (commit aeaf14d) stopped the same way: the repeated run of dn2 stopped at
20.98 ns, 4 ns after the first, that is, at the same input (near -17.5 ps) one compare later. The
stop follows the input, not the time of the source corners, so the repeat does not help and bench
pd gives no figure yet. The likely remedy is the node shunt that the model's detector deck carries,
in pd_gain.sp or in a deck of bench pd's own; it was not run.

## One fit for benches model and pd

Bench pd used to repeat the model bench's fit at every corner, and in the CI run of commit bc60530
both benches passed their 45-minute time-outs at some corners while every bench shared the machine.
The two benches now share one fit a corner. The first to take a lock file in `build/fit/` fits there
and builds the model; the other waits and reads the same parameter file. The folder is named by the
corner and a digest of the corner's header, the cells and the benches' sources, so a changed circuit
or bench fits again and a fit that stopped leaves no done file. Bench pd still calibrates with the
DCO's jitter at 0 (the quiet copy that the model's settling cases use), so its choice of keeper code
is made as before.

At typical (commit f97d167, model and pd started side by side) the fit took 4429 s of ngspice on two
workers and 38 minutes of wall time, on a machine that also carried a loop bench. By run:

| Runs | ngspice CPU |
|---|---|
| Detector sweeps at keeper codes 0, 5, 10 and 15 | 2361 s |
| DCO walks (coarse, the longer re-walk, fine) | 1532 s |
| DCO kick run for the jitter (12 kicks) and .noise | 479 s |
| Divider at N = 8, 12 and 16 | 64 s |

Bench pd waited 2275 s for the fit and then passed its 45-minute time-out in the steps, so the
time-outs of model and pd are now 90 minutes, which covers the wait. The detector sweep at a maximum
step of 10 ps or 20 ps in place of 5 ps took 196 s or 130 s against 356 s at code 10, and moved
level 3 from 19.50 to 20.25 ps, so the step was kept.
