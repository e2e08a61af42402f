# Model fit and the model bench

The bench `model` (`benches/model.py`) fits the block parameters of the real-number model on
transistors at the corner, writes them to `fit/model_params.txt` in its run folder, and runs the
closed-loop model (`build/model/rufous_model`, which `make all` builds before sign-off) on the cases
in `model/cases/`. Every figure that it prints comes from the model, and every fitted value from the
schematics at that corner. The same script runs benches pd and loop in its other modes, each with a
fit of its own.

## Fit

Each block has its own deck, which the bench fills with the corner's header and cells and a few
`.param` values. Two ngspice processes run at once, one thread each (four in benches loop and pd,
whose runs set the length of CI), and every run has a folder of its own under the bench's run folder
(`fit/`). Benches model, pd and loop each make this fit themselves, and nothing is read from
another bench. Benches pd and loop calibrate and lock at N = 16 alone, so their lock walk reads
that N's band only, and they fit no DCO noise.

| Block | Deck | What runs | Parameters |
|---|---|---|---|
| DCO | `benches/model_dco.sp` | `dco` with its CML /2, converter and an inverter as load, from the bias cell; the register bank is clocked by a 100 MHz reference through the analog top's buf_4, band and code bits reach it through kit buffers and change at the reference's falling edge, as the logic drives them; 100 Mohm node shunt as in the loop's decks | `dco_mhz`, from the crossings of the DCO output from 8 ns after each capture to the next (5 ns where only the band changed); `dco_settle_ns`, from the phase that each code step loses |
| DCO noise | the jitter bench's `jitter_dco.sp` and `jitter_noise.sp` | the jitter bench's 24 charge kicks in two runs, then `.noise` at five held bias points, at the lock points of N = 8 and N = 16 placed from the mid-code walk | `dco_jitter_ps` and `dco_jitter_mhz`, white period jitter a DCO period at a ring frequency, and `dco_jitter_exponent`, its power law in frequency between the two points |
| divider | `benches/model_divider.sp` | `divider` behind the real CML /2, driven by CML levels at 2N x 100 MHz through 500 ohm, at N = 8 and 16 | `divider_delay_ps`, linear in N between |
| detector | `benches/model_pd.sp` | `phase_detector` with its keeper code through kit buffers, its inputs driven as in the loop (ref from a tanh source through 100 ohm and 20 fF with the top's buf_4, fb from the divider's retiming flop and buf_8), ref moved against fb over a list of inputs, one 4 ns compare each, at keeper codes 8 and 11 | `pd_offset_ps` at each fitted code (up0's flip), `pd_threshold_ps` (half the distance between the up and down flips of a level), log-linear in the code through the two codes, every input taken as fb after ref at their vdd/2 crossings |
| reference | none | the input's white floor of -150 dBc/Hz at 100 MHz, up to 50 MHz | `ref_jitter_ps`, white edge jitter (0.503 ps rms) |

The DCO is walked one reference cycle a setting, at a step limit of 6.25 ps, the transistor
run's own, so that the table and the loop bench's preset fit share the solver's error. The first walk reads every band at code 256, which
is all that band search uses. Each N from 8 to 16 then gets a code near its lock point in the band
whose mid-code frequency is nearest (as band search picks it), placed from that frequency and the
design's span of about 26% over a band. A code that would land within 48 codes of mid code is moved
to 80 codes from it, so that every band that holds a lock point gets a slope, and the second walk
reads each such band at code 256 and then at its codes. Codes 0 and 511 extend the line through a
band's two outermost points, and a band read at mid code alone takes the relative ends of the
nearest band read at more codes. These ends only bound the table, because the loop visits those
bands at mid code only. Each walk is split into two halves by band, which run side by side, and the
first cycle of each half is a spare for the ring's start-up.

A code step reaches the ring about 0.4 ns after the capture and then settles with about 1 ns (see
the note on the DCO code step settling). The bench takes the phase that the ring loses against an
instant step, from the capture to the end of the slot, over the size of the step. That is the time
constant of a first-order step that loses the same phase, dead time included, and the model's DCO
follows every new code through that lag. Steps of 1% or more within a band count, and the median
goes into the file.

Each fitted keeper code is swept from -40 to +40 ps in 4 ps steps. Each output's change is then
bisected twice, every bracket's middle in one run with the probes in rising order, which leaves
every flip within 0.5 ps. A flip beyond the sweep is looked for in a further sweep on its side. Every
run starts with one compare that is dropped, because the first compare starts from the operating
point. A shorter compare of 2.5 ns read other states, because the detector is not reset in time, so
the compares stay at 4 ns. On the fit driven as the loop drives the detector, calibration picked
code 8 at typical and at fast from codes 9 and 12 (bench pd, commit 980feee), and 11 at slow in the
CI run of commit 6c62611, so codes 8 and 11 are fitted and the codes between are interpolated. On
codes 8 and 11 calibration picks 8, 11 and 7 at typical, slow and fast (CI run of commit a555e56). The offset is interpolated by the model between
the fitted codes and held beyond them, and the thresholds extend the line of the two codes.

The detector's zero follows the edges at its inputs (about 0.6 ps of zero a ps of edge, see the note
on model agreement), so the deck drives both inputs as the loop bench does. ref comes from the
loop's tanh source through 100 ohm and 20 fF and is loaded by the top's buf_4, and fb comes from the
divider's retiming flop and its buf_8 driver, with a kit inverter in place of the converter that
clocks the flop. The flop is clocked at 500 MHz and its input toggles once a compare, so fb rises
once in every 4 ns, and ref is moved against it by a source input held in `vshift`. Every input that
the fit uses is measured as fb after ref at their vdd/2 crossings in that compare, which is how the
loop bench takes its phase error. A first run of one compare at 0 finds where both nodes cross
against their sources (fb crosses about 72 ps later at slow and 47 ps earlier at fast than at
typical), and every later run sets its sources from the run before, so that the sweep spans -40 to
+40 ps at the crossings.

The transient's step limit is 20 ps, but the tanh edge and the flop's output have no corners that
ngspice could take as breakpoints. With the limit alone, fb's 16 ps edge came out at 24 ps and its
crossing 1.6 ps late at typical. A flat source (`vmark`) therefore puts a breakpoint every 8 ps from
16 ps before each input's crossing to 88 ps after it, through the detector's input buffers. Against
a run at a 2 ps limit (typical, keeper code 9, schematic), this gives the offset and the thresholds
within 0.17 ps (+3.67, 8.05, 14.93, 22.16 ps against +3.50, 8.00, 15.00, 22.00 ps, both within the
bisection's 0.5 ps), where breakpoints every 12 ps moved level 3 by 0.9 ps. At a 30 or 40 ps limit
fb crossed 2.0 to 3.3 ps later than at 20 ps, so the limit stays at 20 ps. fb's crossing still
wanders by about 0.2 ps from compare to compare, which is why each compare's input is measured
rather than taken from its source. The edges in the deck match the loop's transistor run: 23.2 and
16.6 ps (20 to 80%) on ref and fb at typical, 22.9 and 22.5 ps at slow, against 23.0 and 16.3 ps,
22.9 and 22.3 ps in the loop. These comparisons are hand runs of the fit's own functions on the
schematics, with the circuits and deck of commit 980feee.

The DCO's white period jitter is the jitter bench's estimate without its flicker part. With white
current noise weighted by the ISF, `white_terms`, one DCO period of T gathers `white_terms T / (2 (2
pi f)^2)` of time variance. The ISF comes from the jitter bench's kicks crowded at the crossings
of r1, 12 of them in two runs of 6 (see below) that share the fit's workers with the walks and the
detector,
and the white terms from the jitter bench's own `white_term`, on the same held spectra, so the two
benches cannot drift apart. A test in `tests/test_model_bench.py` runs `dco_noise` against the
jitter bench's present signatures.

The jitter is taken at the two ends of the lock range, N = 8 and N = 16, as the mid-code walk and the
design's span place their lock points (where one of them has no lock code, the bandwidth case's
point stands in). The model applies `dco_jitter_ps` at the ring frequency `dco_jitter_mhz` and
scales it as the frequency to the power -`dco_jitter_exponent` through the second point, so every
band sees about the noise of its own lock point. A single jitter for every band gave the cold start
at N = 16 the jitter of N = 8 at slow and fast, about 2.8 times its own (see the note on the cold
start out of lock), and the bandwidth case at typical, which the final table puts at N = 10, the
jitter of N = 16, about half its own (bench model, typical, commit 6f5d9ea, which took the jitter at
the bandwidth case's provisional point, N = 16, alone). The exponent read 1.52 at slow (1.637 ps at 1572 MHz, 0.548 ps at 3231 MHz, bench model,
slow, schematic, commit 67064cb), close to the 1.5 that white terms unchanged with the frequency
would give. The two entries are optional for the model, so the logic bench's parameter files keep
one flat jitter. With the jitter bench's bias copies at
their lines' own voltage, `dco_noise` run on its own at band 6, code 170 (typical, schematic,
commit 6aa8809) gives 0.633 ps a period, against 0.647 ps with the copies of commit 05105af that
sat off their lines. The reference's edge jitter comes from its floor by `reference_edge_jitter` in
`measure/jitter.py`: the reference is seen once a cycle, so the floor folds into 0 to 50 MHz, where
white edge jitter of sigma has the same spectrum. The model now draws each reference edge on its
own, as a flat phase noise floor does, where it used to add a period jitter of 0.2 ps to a running
sum.

## Run time

CPU is that of ngspice's child processes, which the bench adds up by run folder and prints by part.
The machine carried other benches at the same time (load average 9 to 11 on 8 cores). A load like
that doubled the CPU time of the same work in the CI runs that the README compares, and no run on an
idle machine was made here.

| Part (bench model, schematic) | Typical, ca1f3b9 | Slow, a11570a | Fast, f705509 |
|---|---|---|---|
| Detector, keeper codes 9 and 12 (sweep and two rounds each) | 155 + 157 s | 111 + 117 s | 135 + 138 s |
| DCO mid-code walk (8 settings and 2 spares) | 424 s | 344 s | 488 s |
| DCO lock walk (13 or 14 settings and 2 spares) | 611 s | 521 s | 641 s |
| DCO noise (6 kicks and .noise) | 385 s | 313 s | 308 s |
| Divider, N = 8 and 16 | 21 + 39 s | 22 + 28 s | 16 + 39 s |
| Fit, all ngspice | 1792 s (29.9 min) | 1457 s (24.3 min) | 1766 s (29.4 min) |
| Model cases | 199 s | 185 s | 172 s |

The loop's drive (commit 980feee) makes the detector about 1.5 to 1.7 times as costly a keeper code.
Bench pd at typical took 103 and 105 s for codes 9 and 12, and at fast, code 12, the fit took 132 s
against 77 s for the former deck, the two run side by side on a lightly loaded machine. The drivers
and the flop cost about a third more a compare, and the breakpoints about a seventh more.

Bench pd at typical (commit 7e19970) made the same fit without the DCO noise in 903 s, when the
load had fallen to about 7: the DCO walks took 671 s against 1035 s in bench model and the detector
191 s against 312 s, with the same results to the last digit printed, so the figures above move
with the load by about half.

The shared fit before it took 4429 to 5247 s of ngspice a corner (detector sweeps 2361 s, DCO walks
1532 s, noise 479 s and dividers 64 s at typical, commit f97d167). The detector now costs about a
seventh of that and the noise four fifths, but the DCO walks cost more than half of the fit,
because a DCO slot of 10 ns costs about 40 s of ngspice on this machine. The fit is still two to
three times the 10 core-minutes planned. What would cut it further, in order of what it saves: the
lock walk without the mid code of each band it visits (5 slots, but then a band's slope mixes two
walks whose mid codes differ by up to 0.3%, see below), a kick run whose 5 ns start-up and 200
points a cycle are set inside the jitter bench's `isf_run`, and one divider run.

### Fit cut to what each bench uses

Bench loop at fast (commit 5df4969) and bench model at fast (commit 2909c42, the same fit), with the
walks at 6.25 ps and the detector driven as before, each run alone beside one or two other benches:

| Part | loop, fast | model, fast |
|---|---|---|
| detector, keeper codes 9 and 12 | 92 + 98 s | 80 + 80 s |
| DCO mid-code walk | 232 s | 227 s |
| DCO lock walk | 73 s (N = 16, 3 slots) | 326 s (N = 8 to 16) |
| DCO noise | not fitted | 62 s |
| divider, N = 8 and 16 | 13 + 27 s | 19 + 26 s |
| fit, all ngspice | 536 s (8.9 min) | 819 s (13.6 min) |

Bench pd at typical on the tree before (commit c36b51c, full lock walk at 5 ps) took 725 s for the
same fit and 783 s for its steps, 25.1 core-minutes in all. The mid-code walk is now the largest
part of every fit, at about 23 s of ngspice a 10 ns slot, so bench model's fit stays above the
10 minutes planned.

With the detector driven as the loop drives it and keeper codes 8 and 11, the CI run of commit
a555e56 (clean clone, every bench side by side on 8 cores) gives these fits, in core-minutes at
typical, slow and fast:

| Bench | Fit | Whole bench |
|---|---|---|
| model (every N, DCO noise) | 15.4, 15.9, 18.5 | 19.6, 19.6, 22.5 |
| pd (N = 16) | 10.0, 10.1, 12.9 | 18.3, 20.1, 27.8 |
| loop (N = 16, three processes) | 8.8, 9.3, 10.6 | 31.4, 30.4, 41.1 |

Calibration picked codes 8, 11 and 7 there, so bench pd at fast bisected code 7 on its own and
widened three of its fine runs, which made it the last bench to finish.

## Fitted parameters

Bench `model`, schematics, DCO frequency in MHz at the codes that were read (codes 0 and 511 of
every band are extended, as above):

| Band | Typical (ca1f3b9) | Slow (a11570a) | Fast (f705509) |
|---|---|---|---|
| 0 | 256: 1185.5 | 256: 843.2 | 68: 1580.1, 256: 1769.3, 336: 1846.7 |
| 1 | 256: 1352.4 | 256: 959.8 | 176: 1936.9, 256: 2027.8, 423: 2212.5 |
| 2 | 176: 1559.3, 256: 1632.3, 457: 1813.0 | 256: 1158.3 | 176: 2332.7, 256: 2437.9, 386: 2606.7 |
| 3 | 176: 1933.5, 256: 2026.9, 427: 2215.7 | 256: 1437.3 | 110: 2785.4, 176: 2891.1, 256: 3026.0, 370: 3204.5 |
| 4 | 197: 2394.7, 256: 2473.6, 356: 2607.8 | 90: 1580.3, 256: 1747.2, 315: 1804.6 | 256: 3673.4 |
| 5 | 176: 2683.1, 256: 2808.4, 392: 3011.3 | 256: 1980.9, 336: 2071.0 | 256: 4178.6 |
| 6 | 164: 3193.0, 256: 3360.6 | 115: 2183.3, 256: 2371.1, 336: 2475.3, 446: 2621.4 | 256: 4969.7 |
| 7 | 256: 4108.7 | 184: 2794.1, 256: 2914.9, 319: 3011.4, 454: 3226.7 | 256: 6062.1 |

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| code step time constant (ns), median and range | 1.765 (1.693 to 1.804, 9 steps) | 2.223 (2.201 to 2.323, 9 steps) | 1.376 (1.342 to 1.397, 9 steps) |
| divider delay at N = 8 and 16 (ps) | 524.7, 541.1 | 727.6, 749.8 | 380.0, 392.2 |
| keeper 9: offset, levels 1 to 3 (ps) | +1.50, 8.50, 14.50, 22.00 | +1.50, 10.50, 19.50, 28.50 | +1.50, 6.50, 13.00, 18.50 |
| keeper 12: offset, levels 1 to 3 (ps) | +0.50, 5.50, 10.50, 15.50 | +1.50, 8.00, 14.50, 21.50 | +0.50, 5.50, 8.50, 13.00 |
| DCO white period jitter (ps a period), where | 0.612, N = 16 (band 6, code 164) | 1.238, N = 8 (band 4, code 90) | 0.875, N = 8 (band 0, code 68) |
| reference edge jitter (ps) | 0.503 | 0.503 | 0.503 |

These detector rows come from the former deck, whose inverters drove both inputs alike. Driven as
the loop drives it (bench pd at typical, commit 980feee, schematic), code 9 gives an offset of
+3.67 ps and levels of 8.05, 14.93 and 22.16 ps, and code 12 +3.66, 6.06, 10.07 and 15.55 ps. Hand
runs of the same fit at slow (code 9) and fast (code 12) gave +0.68 ps (10.57, 19.61, 29.49 ps) and
+6.18 ps (4.82, 8.76, 13.25 ps). Against the former deck the offset moves by about ref's input
buffer delay less fb's (+2.64 ps at typical, -0.85 ps at slow and +4.76 ps at fast in these runs),
within the 1 ps of the two bisections.

The mid code of a band that the lock walk visits is read twice, after a band change in the first
walk and after a code step in the second. The two differ by 0.0% to 0.14% at typical (band 3, 2024.0
against 2026.9 MHz) and by up to 0.29% at slow (band 7), which is the slow settling of a band change
that the note on the DCO's creep after start-up describes. The table keeps the second reading, so
that a band's slope comes from one walk. Every lock point lies within 35 codes of a code that was
read (35 at typical, 22 at slow and 29 at fast, and 4, 17 and 3 codes for N = 16), and every one
lies between two codes that were read, so no lock point rests on an extended end.

## Cases

| Case | What it does | Figure |
|---|---|---|
| `cold_start` | reset, release at 0.05 us, band search and table for N = 8 to 16, lock at 1.6 GHz, calibration, relock, with seeds 1 to 5 | `cold_start_us`, release to the last rise of locked, the slowest seed |
| `retarget` | cold start with TARGET = 10, then TARGET = 12 at 300 us | `retarget_us`, write to the last cycle whose phase error lies over 20 ps from its final value (mean of the last 64 cycles) |
| `retarget_drift` | the same, with a 1% drift ramped in over 100 us after the table is filled, at +1% and -1% | `retarget_drift_us`, the worse sign |
| `entry_error` | the retarget with the new band drifted at the write so that the entry lands 4 or 13 codes above lock, first fb edge one output period (833 ps) early or late | `entry4_early_settle_us` and the like, with lock times |
| `bandwidth` | lock at the N whose lock point has the largest DCO step a code, CTRL holding one gear, 10 ms in lock, three seeds | `acq_bandwidth_mhz`, `gear_ratio` |

The bandwidth is the -3 dB point of the discrete loop fitted to fb's phase against the
reference's phase, from their cross-spectrum over the reference's own jitter (128-cycle Hann
segments, half overlapped, averaged over the seeds that stayed in lock), with one detector-gain
factor free (see the note on the model's bandwidth). The reference's phase is read from the
trace's edge times, so no stimulus is added that could set the bang-bang gain itself.

## Results

Bench `model`, model fitted at each corner from the schematics, commits ca1f3b9 (typical), a11570a
(slow) and f705509 (fast), which differ only outside the fit and the model. The CI run of commit
5ce969c (the README's table) is given for comparison.

| Figure | Typical | Slow | Fast | CI run of 5ce969c | Limit |
|---|---|---|---|---|---|
| retarget_us | 0.465 | 0.515 | 0.445 | 0.325, 0.365, 0.325 | at most 2 |
| retarget_drift_us (worse of +1% and -1%) | 0.745 | 0.525 | 0.435 | 0.345, 0.355, 0.315 | at most 2 |
| acq_bandwidth_mhz | 5.87 (N = 10) | 17.62 (N = 8) | 3.03 (N = 8) | 4.47, 9.12, 17.06 | at most 10 |
| gear_ratio | 0.655 (tracking 3.84 MHz) | 1.03 (tracking 18.14 MHz) | 0.929 (tracking 2.82 MHz) | 0.63, 0.73, 1.19 | at most 0.8 |
| cold_start_us | 188.3 | out of lock | 373.7 | 193, 500, out of lock | stretch, none |
| entry 4 codes, early: settled, locked (us) | 2.24, 2.92 | 1.48, 2.59 | 1.78, 2.63 | | |
| entry 4 codes, late: settled, locked (us) | 2.78, 3.46 | 3.00, 3.66 | 2.62, 3.45 | | |
| entry 13 codes, early: settled, locked (us) | 28.3, 29.1 | 26.5, 27.3 | 26.2, 26.9 | | |
| entry 13 codes, late: settled, locked (us) | 28.3, 29.0 | 27.0, 27.6 | 25.9, 26.6 | | |

Most of the change comes from the code path's settling, which the model now carries. The same
typical fit with the time constant set to 0 gives 0.315 us for the retarget and 0.305 us for both
drifts (hand runs of the model on the bench's parameter file), against 0.465 and 0.745 us with it.
Each code step then costs the phase of about 1.8 ns of the step, so the phase settles more slowly
after the write, and a late first fb edge now settles in 2.6 to 3.0 us with 4 codes of entry
error, past the retarget row's 2 us, while the early one settles in 1.5 to 2.2 us.

At slow the bandwidth case peaks at 2.3 near 13 MHz and reads 17.62 MHz, and with the time constant
set to 0 the same fit gives 5.33 MHz. At typical the peak appears when the DCO's jitter is raised
by 30% (see the note on the model's bandwidth). At fast the acquisition gear reads 3.03 MHz and
holds 0.5 to 0.7 from 6 to 16 MHz, and the tracking gear 2.82 MHz, whose ratio of 0.93 misses
gear_ratio. The fast figures of the CI run (17.06 MHz, 1.19) read past a peak near 15 MHz that this
fit does not show.

The cold start at slow ends out of lock with the time constant at 0 as well. There the DCO's jitter
comes from N = 8 (1.238 ps a period) and the model applies it at N = 16 too, as the note on the cold
start out of lock describes for fast. At fast the jitter (0.875 ps) is now taken at band 0's lock
point of N = 8 and the cold start locks after 374 us.

## Bench pd

The bench `pd` runs the same script in its pd mode (`benches/model.py pd`). It makes the fit above
but for the DCO noise runs, because calibration needs the DCO table and the detector's thresholds
and not the DCO's jitter (the model then carries no DCO jitter in this mode, as the model's settling
cases run without it). It then runs the case `calibrate` on the model: start-up with TARGET written
in the bias wait, band search, lock, keeper calibration and relock, with the keeper code,
`cal_failed` and `locked` printed at 300 us. The target is N = 16, or the highest N with a lock code
where 1.6 GHz lies outside the fitted DCO (slow).

At the code that calibration leaves, the detector is simulated on transistors with the pd_gain
bench's own deck and function (`pd_gain.sp`, 4 ns compares), in 0.25 ps steps over 1.5 ps around
each of the eight flips, two runs at once. The flips come from the model's detector deck, bisected
to 1 ps: the fit's own where calibration picks a fitted code, or a run of the same bisection at the
picked code. That deck drives its inputs as the loop does, while the pd_gain deck drives both from
kit inverters with equal edges, so the two put the detector's zero some ps apart at the inputs but
within about 0.35 ps of each other behind the detector's input buffers (deck pd_drive). The fit
therefore writes the flips for bench pd at the buffered inputs (refb and fbb), shifted by fb's
buffer delay less ref's (-2.64 ps at typical). A fine run that does not hold its flip is run again 2
ps either side. Each step between neighbouring thresholds (three up, three down) is printed as
`lsb_ps`, from the 0.25 ps thresholds. Bench pd used to find the flips with a 1 ps sweep on the
pd_gain deck over 1.3 times level 3 either side of the offset, about 60 compares.

At typical (bench pd, commit 7e19970, schematic) calibration picks keeper code 9 at N = 16, a fitted
code, and the steps are 6.75, 7.00 and 7.00 ps up and 6.50, 7.00 and 7.00 ps down, as in the CI run
of commit 5ce969c (6.50 to 7.00 ps at code 9). Each of the eight thresholds on the pd_gain deck lies
within 0.63 ps of the model deck's flip (for example up1 at +7.87 against +8.50 ps, dn3 at -21.87
against -22.50 ps), so no fine run had to be widened, and the model deck with its 20 ps step limit
agrees with the pd_gain deck at 4 ps within the 1 ps of its bisection. The bench took 903 s of
ngspice for the fit and 666 s for the fine runs (26 minutes of CPU in all, with the model's
calibration case), against a budget of 8 minutes for what follows the fit.

With the fit driven as the loop (bench pd at typical, commit 980feee, schematic), calibration picks
keeper code 8 at N = 16, which is bisected on the model's deck first, and the steps are 7.47, 7.79
and 7.95 ps up and 7.37, 7.77 and 8.11 ps down, within 6.4 to 9.6 ps. Each threshold on the pd_gain
deck lies within 0.63 ps of the flip at the buffered inputs (up3 at +24.66 against +25.29 ps, dn0 at
-1.45 against -2.08 ps), so no fine run had to be widened. The bench took 483 s of ngspice for the
fit and 500 s for the bisection at code 8 and the fine runs, 985 s in all.

Each fine run begins with one compare that is dropped, because near its threshold the sign
comparator dithers over a quarter picosecond and the first compare of a run starts from the
operating point, and its threshold counts the compares on the low side, which gives the midpoint of
a clean change and the mean position of a dithered one (first run of bench pd at typical, commit
02c0886). A fine run that stops with "timestep too small" is repeated once with one more lead-in
compare (commit 3d7487d). At commit aeaf14d the repeat stopped again at the same input, near -17.5 ps
for dn2 at typical, so the stop follows the input. The pd_gain deck carries no node shunt, and the
remedy (the shunt that the model's detector deck carries) was not run.

## Bench loop

The bench `loop` runs the same script in its loop mode (`benches/model.py loop`): the fit without
the DCO noise, the calibration case above, and then `run(header, netlist, folder, params, curve,
keeper)` of `benches/loop.py` with the parameter file, the DCO table and the keeper code that the
logic's calibration picked around the model fitted in the same run. The bench prints that code and
where it came from.

## DCO noise run at fast

In the CI run of commit 6c62611 the model bench stopped at fast in its DCO noise run with "no whole
reference cycle before the first kick", so every model row at fast went unmeasured. The noise run
reuses the jitter bench's kick run, which saves its data from 1.5 ns before the first kick at
3.5 ns. That holds two whole cycles of the ring at the jitter bench's 3.2 GHz, but the model's noise
run sits at the lock point of N = 8 at fast, a ring of about 1.6 GHz, whose period of 0.6 ns leaves
one. The first kick now comes no earlier than 3.5 ring periods after the saved data starts, which
leaves the jitter bench at 1.6 GHz unchanged (its kicks still start at 3.5 ns). Bench model at fast
on the fixed commit, alone on the machine, gave retarget 0.655 us, retarget_drift 0.655 us,
acq_bandwidth 3.13 MHz, gear_ratio 0.806 and cold_start 461 us, with 856 s of fit and 1082 s in all.

## Time-out in the first clean-clone CI run on the second cut

In the clean-clone CI run of commit 7b731c6 the model bench ran out of its 45 minutes at all three
corners and printed no figure. It runs at nice 10 beside the three loop runs, and at the time-out it
had finished its DCO walks and was in the first kicks of its second noise point: the 24 kicks at
each of the lock points of N = 8 and N = 16 doubled the noise runs that 6 kicks at one point had
cost. The run was stopped by hand after 57 minutes, once every loop run had ended, so no other row
of that run was judged either.

The bench now takes 12 kicks at each point. On the slow fit of commit 67064cb, 12 of the 24 kicks
read the white term within 1.5% (a hand reading of that run's kicks), where 6 read it 14% to 18%
high in power. The bench's time limit is 100 minutes, because it waits for cores behind the loop
runs; its CPU is still over the 10 minutes planned for a fit (row `model` in the pending list).
