# Random jitter: a linear estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter of the PLL is an estimate, never a simulated figure. The jitter bench builds it from four
simulated pieces: the current noise at a ring node from `.noise` at bias points of the cycle, the
impulse sensitivity function (ISF) of that node from charge kicks, the ring's frequency pushing by
each bias line with the lines' own noise from `.noise`, and the DCO gain at the 1.6 GHz lock point.
It then shapes each source by the loop's linear transfer in the tracking gear and
integrates from 10 kHz to 50 MHz at 1.6 GHz. The jitter of a noiseless transient (the loop bench's
period jitter) is deterministic and is never counted here.

## How the bench works

| Step | Deck | What it gives |
|---|---|---|
| lock point | `jitter_dco.sp`, two copies at codes 0 and 511, then at the code found and 16 codes apart, each read from 3 to 6 ns | band and code for a 3.2 GHz ring, ring gain in Hz a code |
| ISF | `jitter_dco.sp`, both copies unkicked at the lock code from 3 to 6 ns, then a reference copy and a kicked copy with 24 differential kicks of 0.25 fC on r1 from 3.5 ns on, crowded at the crossings of r1, five to six cycles apart, 12 in each of two runs side by side | phase shift of each kick, node capacitance from the first kick's step, charge swing |
| noise | `jitter_noise.sp`, a stage held at five input voltages from 0 to the ring's peak, with the next stage as load, on copies of the bias lines vtail, vstat, vcas and vpl; runs with every line real and every line noiseless | differential current noise at the stage output at each point: white (at the ring frequency) and the excess over it on the estimate's band, for both runs and for the tail, the two loads and the two npn of the held stage |
| pushing | `jitter_push.sp`, two copies at the lock code whose ring and buffer see one line 1 mV down and 1 mV up, read from 3 to 6 ns, one run a line, two side by side | the ring's frequency change per volt of each line, the other lines held |
| lines' noise | the lines of `jitter_noise.sp` with a source that sums them, each weighted by its pushing, and one for each line alone | the ring's frequency noise from the bias lines on the estimate's band |
| loop | RTL parameters of `rufous_logic` | tracking-gear words KP_TRK and KI_TRK, the detector LSB the gains were built for |

Every deck runs at the corner's models through the cells that signoff hands over, so nothing of
the circuit is typed into the bench. The copies in `jitter_dco.sp` are the DCO without its register
bank (`benches/dco_held.sp`, the lines of spice/dco.sp less the twelve flip-flops and their buffers), whose DAC holds
its code from the operating point on. The ring then runs at its settled frequency within about
2 ns, and a copy costs about 2.5 times less to simulate than through the bank.

The kicks are placed on the reference copy's own crossings. The unkicked run gives its rising
crossings of r1, a line fitted through them carries them over the kick runs, and each kick lands at
its phase of a cycle five cycles after the one before. The phases crowd at the two crossings of r1,
where the ISF peaks and then falls to less than half within a twelfth of a cycle, and thin out
midway, where it changes slowly. With u the even phases (k + 1/2)/24, a kick sits at
u - 0.6 sin(4 pi u) / (4 pi), so the kicks are 0.017 of a cycle apart at a crossing and 0.067
midway. Each run takes every other phase, so both runs span the whole cycle.

The samples are uneven, so every mean over the cycle weighs each sample by the phase span it stands
for, half the way to each neighbour. The bench takes the ISF as the line through its samples on a
grid of 1024 points, whose mean is exactly that weighted sum, and the noise at each grid point
comes from the reference copy's stage input. The white term takes the line through h^2 in the same
way, and Gamma rms is that of the samples by the same weights.

Each kick's phase shift is the mean shift of the kicked copy's zero crossings against the
reference copy, from 2.5 cycles after the kick to the next kick, less the same mean before it.
Rising and falling crossings are paired apart, so a slip of half a period fails the bench rather
than hiding. With h the phase advance per coulomb, the ISF normalised to the node's charge swing is
Gamma = h q_max, where q_max is the differential node capacitance times the ring's differential
amplitude. Only h enters the phase noise, so the normalisation does not move the figure.

The noise at phase x of the cycle is read from the held points by the stage input |v_in(x)| of the
reference copy. For each of the four stages the white noise W adds <h^2 W(x)> to the phase's random
walk. Every other part is taken from its own spectrum as the excess E(f) = S(f) - W over the band
of the estimate, so a part that does not fall as 1/f is counted as it is. A part that follows the
stage's state adds <h sgn(v_in) sqrt(E(x, f))>^2 to the same random walk at each offset f.

The parts are these.

| Part | Spectrum | How it adds |
|---|---|---|
| bias lines | the ring's frequency noise, the lines' noise weighted by their pushing | a frequency noise S_f, so the phase wanders as S_f / f^2 (see below) |
| tail | the held stage's tail device in the run with the lines noiseless | follows the stage's state, in power over the stages |
| loads, npn | each device of the held stage on its own | each device is a source with a fixed side and carries current in one half cycle, so each of the four adds in power |
| rest | local less the five devices (the next stage's input, the capacitor switches) | taken to follow the stage's state, an upper bound |

The device on outn at a positive input stands where the device on outp stands at a negative one,
so one held table of five devices gives every device over the whole cycle.

### Bias lines and their copies

Each held stage sits on a copy of every bias line. The copy takes the line's operating point
through a noiseless 1 Gohm onto 1 F and drives the gates from a controlled source, whose gain of 1
or 0 passes the line's noise or not. The deck lists the lines once (`set bias_lines`), with a copy
`xcopy_NAME` for each, and the bench reads that list, so a line added in the DCO's second cut needs
a copy and an entry in the list and nothing in the bench. The real lines carry the xcm stage and four
idle stages, the gate load of the DCO's four ring stages and its buffer.

Earlier the copies hung on the 1 Gohm alone, and gate leakage pulled them off their lines (60 mV
low on vtail and 192 mV high on vpl at the present lock point). The held stages on the copies then
stood at another bias than the ring, and the split between the lines and the stage's own devices
was wrong. The deck now prints each line and its copy after the operating point, the bench prints
both in its log, and it fails if a copy sits more than 1 mV off its line.

The held stages still give the white term and the stage's own devices. The bias lines take
another path, because they move all four stages at once and far slower than the ring (50 MHz
against 3.2 GHz), so the ring follows them as it follows a static shift. The pushing deck holds the
DAC and the replica on the lines they make and gives the ring and buffer each line through a small
offset, so each run reads one partial slope K with the other lines held. The lines' noise is
correlated, because the replica sets vpl from vtail and vstat, so `.noise` is taken of one source
that sums K times each line. It adds every device's part through all the lines at once, with the
lines loaded by the same xcm and idle stages as above. Its output is the ring's frequency noise
S_f in Hz/rtHz, and the bias part of T(f) is (2 pi)^2 S_f. The same deck gives each line alone
for the log. The held stage's own reading of the lines (every line real less every line
noiseless) is still printed beside the figure.

The free ring's time error is S_x(f) = (white + T(f)) / ((2 pi f)^2 (2 pi f_ring)^2), with T(f)
the sum of the parts above at offset f.

The loop is the discrete model of the filter with one cycle of latency,
L(z) = (g_p + g_i / (1 - 1/z)) z^-1 / (z - 1). Each gain is the filter's tracking gain word
over 2^16, because the filter scales its code words by the slope of the loaded table entry, so the
DCO's phase step a code cancels. The step (the measured ring gain over the ring frequency times
10 ns) still sets the sigma-delta's noise. The DCO and sigma-delta see 1/(1 + L),
the detector and reference see L/(1 + L). The detector is a sampled white source whose variance is
that of its quantiser (outputs at +-0.5 to +-3.5 LSB, saturated beyond) for a Gaussian time error
equal to the total, iterated to agree. The sigma-delta is a first-order modulator whose code error
is e_n - e_(n-1), so its time error is step x e_n, white with variance step^2 / 12. The reference
is a flat -150 dBc/Hz floor at 100 MHz.

## Figures

Run: jitter bench at the typical corner on commit d5b3418, schematic of every DCO cell
(`signoff sim signoff/rufous_tick.toml jitter --corner typical`, 5.5 core-minutes), with the kicks
crowded at the crossings of r1. A second run on commit aada2ac gave the same 10.3118 ps (5.3
core-minutes). The column for even kicks is the run on commit 6aa8809 (same
circuit and decks, 24 kicks evenly spaced, the ISF read through the line between its samples).

| Quantity | Crowded kicks, d5b3418 | Even kicks, 6aa8809 |
|---|---|---|
| lock point | band 6, code 170, ring at 3.1998 GHz in the kick run | band 6, code 170, ring at 3.1999 GHz |
| ring gain | 1.860 MHz a code (581 ppm), 5.81 ps a reference cycle a code | the same |
| ISF | Gamma rms 0.590, dc -0.004, on 44.6 fF differential at 0.213 V amplitude (9.49 fC) | Gamma rms 0.572, dc -0.004, on 43.9 fF (9.35 fC) |
| bias lines at the operating point | vtail 0.497920 V, vpl 0.984645 V, both copies within 0.001 mV | the same |
| white current noise, held stage | 8.1 to 9.5 pA/rtHz differential over the cycle (7.6 to 9.5 with the lines noiseless) | the same |
| excess at 1 MHz, held stage | 19 pA/rtHz at the crossing to 102 pA/rtHz switched, 56 pA/rtHz of it with the lines noiseless | the same |
| excess at 1 MHz, held stage switched, by device | conducting load 53 pA/rtHz, tail 17 pA/rtHz, npn below 0.01 pA/rtHz | the same |
| tracking gear | g_p 0.170, g_i 0.00362, closed-loop -3 dB at 4.31 MHz | the same |
| rms_ps (estimate) | 10.31 ps, 10 kHz to 50 MHz at 1.6 GHz | 9.81 ps |

The node capacitance differs because the first kick, whose step gives it, now lands at another
phase. Only h enters the phase noise, so this moves Gamma and not the figure.

| Source | Crowded kicks, ps rms | Share of the power | Even kicks, ps rms | Planned, ps rms |
|---|---|---|---|---|
| DCO white | 7.09 | 47.3% | 6.99 | 2.8 (all DCO) |
| DCO flicker, bias lines | 7.02 | 46.3% | 6.41 | |
| DCO flicker, stage loads | 1.54 | 2.2% | 1.42 | |
| DCO flicker, stage tail | 0.69 | 0.4% | 0.63 | |
| DCO flicker, rest of the stage | 0.07 | below 0.1% | 0.06 | |
| DCO flicker, stage npn | 0.004 | below 0.1% | 0.004 | |
| sigma-delta | 1.78 | 3.0% | 1.78 | 1.5 |
| detector quantisation | 0.83 | 0.6% | 0.82 | 0.7 |
| reference | 0.18 | below 0.1% | 0.18 | 0.2 |
| total | 10.31 | | 9.81 | |

The bias lines' part, one line at a time (same runs):

| Bias lines | Crowded kicks, ps rms | Even kicks, ps rms |
|---|---|---|
| both real | 7.02 | 6.41 |
| vtail alone real (vpl noiseless) | 9.64 | 8.81 |
| vpl alone real (vtail noiseless) | 9.81 | 8.95 |

Either line alone gives more than both together. The replica moves vpl to hold the swing when
vtail moves, and the two effects on the stage partly cancel. Note that a filter on one line alone
would therefore raise this part, from 7.0 to about 9.7 ps, unless the other line is filtered too.

The limit is 10 ps (typical only) and the stretch goal 7 ps, so the limit is missed by 0.31 ps and
the row is open in `signoff/pending` until the DCO's second cut. The even kicks read low because
they cut the top off the ISF's peak just before each crossing of r1. Between 0.93 and 0.99 of the
cycle the line through the even kicks lies up to 0.09 ps below the 1.34 ps peak shift that the
crowded kicks (both sets below) find, and between 0.42 and 0.48 up to 0.06 ps below; elsewhere the
two agree within 0.04 ps. The even run's ISF with the d5b3418 run's noise and stage input gives
9.87 ps, so the ISF alone makes the difference. The flicker terms sum the ISF against the sign of
the stage input before squaring, so they moved most (bias lines +9.5%), and the white term least
(+1.4%). The real lines' gate load matters as well: with the four idle stages taken off the lines,
a hand run of the same noise deck gave 10.64 ps on the even kicks. The bench prints two bounds
beside the figure: 8.33 ps with the bias part taken as independent in each stage, and 10.45 ps
with the stage's devices summed as one source that follows the stage's state.
`doc/plots/phase_noise.png` shows the phase noise of each source and the total on the even kicks;
it is made by `tools/plot_phase_noise.py` from the run folder.

### On the DCO's second cut

Bench jitter at typical on commit ae8d834 (the second cut with its 10 kOhm and 33 pF filter and
buffered DAC switches, schematic, 9.1 core-minutes, the same 24 crowded kicks) reads 8.01 ps, so the
specification's 10 ps is met and the 7 ps stretch goal is missed by 1.0 ps. The lock point is band 6,
code 149 at 521 ppm a code, and the ISF reads Gamma rms 0.531 on 44.3 fF at 0.238 V (10.56 fC).

| Source | ps rms | Share of the power |
|---|---|---|
| DCO white | 5.17 | 41.7% |
| DCO flicker, bias lines | 5.75 | 51.5% |
| DCO flicker, stage loads | 1.03 | 1.7% |
| DCO flicker, stage tail | 0.21 | 0.1% |
| DCO flicker, stage npn and rest | 0.17 | below 0.1% |
| sigma-delta | 1.60 | 4.0% |
| detector quantisation | 0.82 | 1.1% |
| reference | 0.18 | below 0.1% |
| total | 8.01 | |

By bias line, with one line alone real: vpl 5.65 ps, vstat 2.68 ps, vtail 1.86 ps, vcas 0.22 ps,
against 5.75 ps with every line real. vpl, the replica's load gate, now carries most of the flicker,
so the stretch goal needs the replica's own noise down rather than the static line's. The bounds are
6.27 ps (bias part independent in each stage) and 8.05 ps (the stage's devices as one source).

### The bias lines by their pushing

A planted slip that tied the static line's four filter capacitors to the static diode (vsd)
instead of vstat read 7.97 ps against 8.01 ps in the bench as it then stood, so we traced why the
estimate barely moved without that filter. The hand runs below are at typical, band 6, code 149,
on the cells of the bench's run of commit 0944a42 (schematic).

The filter itself was not the reason. `.noise` of vstat on the noise deck's lines reads 194.6,
68.0, 14.9 and 1.19 nV/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and 194.7, 70.6, 37.7 and
6.97 nV/rtHz with the slip. Below 100 kHz both are the bias cell's and the static diode's flicker,
which no filter near 0.5 MHz reaches, and with the slip the capacitors still filter on the diode's
own 2.9 kOhm (gm 0.342 mS at 42 uA), a corner near 1.6 MHz against 0.37 MHz with the 10 kOhm.

The held stage was. With 1 A of ac current into vstat the line moves by 12.6 kV and the replica
answers on vpl with -33.1 kV, 2.62 times the move and opposite. The held stage's differential
output current is then 0.54, 0.55, 0.43 and 0.39 A at the held inputs of 38 to 253 mV, against
11.9, 23.0, 26.9 and 27.2 A with vpl's copy held, so the replica cancels 95 to 98% of it. At its
static output a stage's tail current and its loads' conductance have the same effect on the output
as on the replica, which is what the replica is built to cancel. Through the bench's ISF those
currents stand for +0.17 GHz/V of vstat (+5.58 GHz/V with vpl held, +2.05 GHz/V for vpl alone).
The moving ring does something else. A copy of the held DCO with 0.1 uA into its vstat (vstat up
1.261 mV, vpl down 3.327 mV) runs 0.600% faster than the other copy, +15.2 GHz/V. Its frequency
follows the tail current, as a replica-held ring should, and the held stage cannot show that
because its output never lags its input.

The bench now reads the lines by their pushing (see How the bench works). The partial slopes at
the lock code are -1.340 GHz/V for vtail, -4.779 for vstat, -0.163 for vcas and -7.593 for vpl.
With the replica's answer they give -4.779 + (-7.593)(-2.64) = +15.27 GHz/V for vstat, within 0.4%
of the copy above. The ring follows the lines to the band's end: with a 1 mV sine at 40 MHz on the
vpl of one copy's ring (hand run of the pushing deck, 100 points a cycle, 55 ns), its edges move by
9.32 ps against the other copy's, which is 7.48 GHz/V, within 1.6% of the static slope at the same
step (-7.60 GHz/V). At 1 MHz the lines give the ring 564 Hz/rtHz of frequency noise, most of it from
the replica's load (xrep.xm2, 388 Hz/rtHz) and then the replica's current sinks (xrep.xm5), the
bias cell's resistor and its PMOS. At 10 MHz the total is 324 Hz/rtHz (hand run of the lines'
noise with pts_per_summary).

Bench jitter at typical, schematic (`signoff sim ... jitter --corner typical`, commit aacda7e,
16.7 core-minutes):

| Source | ps rms | Share of the power |
|---|---|---|
| DCO white | 5.17 | 6.3% |
| DCO, bias lines (pushing) | 19.73 | 91.9% |
| DCO flicker, stage loads | 1.03 | 0.3% |
| DCO flicker, stage tail | 0.21 | below 0.1% |
| DCO flicker, stage npn and rest | 0.17 | below 0.1% |
| sigma-delta | 1.60 | 0.6% |
| detector quantisation | 2.01 | 1.0% |
| reference | 0.18 | below 0.1% |
| total | 20.58 | |

Each line alone gives vpl 20.34 ps, vstat 2.24 ps, vtail 1.57 ps and vcas 0.14 ps. The held
stage's reading of the lines is still 5.75 ps, as on commit 0944a42, whose bench read 8.01 ps in
all (10.9 core-minutes). The specification's 10 ps is now missed by a factor of 2 (see the note on
DCO flicker). The bias part holds the lines' whole noise on the band, their white part included
(the replica's sinks are most of it at 10 MHz). The detector's part grew from 0.82 to 2.01 ps
because it is iterated on the total.

The filter slip on the same bench reads 23.65 ps. It is a scratch clone of commit aacda7e whose
`xschem/dco_dac.sch` labels the top pins of C30, C36, C37 and C38 vsd instead of vstat, built with
`make all` and run by bench jitter at typical (schematic). The bias lines give 22.89 ps (vstat alone
4.83 ps, vpl alone 26.03 ps) and 670 Hz/rtHz at 1 MHz. The bench now sees the slip, 3.1 ps above
the clean design, but the clean design already misses the row, so the row cannot catch it.

With the wide replica (commit 084574d, 9.98 ps clean) the same slip reads 13.69 ps: bias lines
12.57 ps (vstat alone 3.67 ps, vpl alone 16.29 ps), white 4.97 ps (scratch clone, `patch -p1` of
`tests/faults/filter_caps_on_diode.patch`, `make all`, bench jitter at typical, schematic, 11.4
core-minutes), and 13.69 ps again on commit cb2cc7c with the bias cell's start-up pull-down. The
row catches it, so it stands as the configuration's circuit fault on the jitter
row.

The stage's own devices are still read by the held stage. A load's own flicker acts on the ring
through its conductance as vpl's does, so the load term may read low in the same way; that was not
traced.

### How many crowded kicks are enough

These figures were read by hand outside the bench, with the bench's own functions, on the noise
spectra of the d5b3418 run. The second set of 24 kicks comes from a hand run of the same kick decks
on that commit, with every phase moved half a step of u later, so that the two sets interleave.

| ISF | rms_ps |
|---|---|
| 24 crowded kicks (the bench) | 10.31 |
| 24 crowded kicks, half a step later | 10.29 |
| both sets, 48 kicks | 10.23 |
| 24 even kicks of the 6aa8809 run, read the same way | 9.86 |

The 24 crowded kicks read 0.8% above the 48, and the even kicks 3.6% below, within the 2 to 5%
that the even counts had pointed to. The hand reading of the even run gives 9.86 ps where its bench
run printed 9.81 ps; the 0.05 ps was not traced. A first cut held each sample flat over its span
instead of drawing the line between samples (commit 273fc47). It read 10.54 ps, and 10.47 and
10.27 ps for the shifted set and for 48 kicks, so it converged more slowly and was dropped.

### What moved the figure from 17.8 ps

The figure on commit 05105af was 17.8 ps. The steps below were taken by hand outside the bench,
on the ISF of the run above and the spectra of each deck at its lock point (band 6, code 170), with
the earlier and the present way of combining them.

| Deck | Combination | rms_ps |
|---|---|---|
| copies on 1 Gohm (off their lines), held stages on the real lines | K/f below 100 kHz, the stage as one source | 17.77 |
| copies at their lines, four idle stages on the real lines | K/f below 100 kHz, the stage as one source | 9.36 |
| copies at their lines, four idle stages on the real lines | excess from each spectrum, by device and by line (the bench) | 9.86 |
| copies at their lines, no idle stages | excess from each spectrum, by device and by line | 10.64 |

Most of the change comes from the copies. With vpl's copy 192 mV high, the loads of the local
stage stood far weaker than the ring's, and its noise was misread as the stage's own (10.4 ps
against 2.2 ps) and the bias part as larger (12.3 ps against 5.5 ps). The excess read from each
spectrum raises the bias part by about a sixth, because the bias lines' noise falls slower than 1/f
above 100 kHz. With the stage switched, E f of the held stage rises from 9.1e-15 A^2 at 10 kHz to
1.9e-14 A^2 at 10 MHz with the lines real, and stays near 3.1e-15 A^2 with the lines noiseless.
The last row differs from the bench's 9.81 ps by the kick times that the hand analysis put back.

Bench model takes the DCO's white period jitter through the same kick runs with 6 kicks, which
are now crowded as well. Read by hand on the ISF of the 48 kicks above, 6 crowded kicks give the
white term 17% high in power (8% in jitter), and 6 even kicks gave 0.63 to 0.98 of it, by where
they fell in the cycle. Bench model has not been run with the crowded kicks.

## Bench time

The bench took 32.5 minutes of wall time in the CI run of commit 5ce969c, with its kick runs and
the held-code runs all loading their codes through the register bank. It now runs the DCO without
its bank (see above), reads the held-code runs from 3 to 6 ns instead of 4 to 10 ns, starts the kicks
at 3.5 ns instead of 5 ns, and takes the noise at 5 points a decade instead of 10. At typical
(`signoff sim ... jitter --corner typical`, commit 5c27908, schematic, load average about 9.5 on
the 8 cores) the bench's ngspice runs took 8.7 minutes of CPU time (cpu_minutes 8.66) in 6.2 minutes
of wall time.

| Source | Commit f97d167 | Held DCO, 24 kicks | Change |
|---|---|---|---|
| DCO flicker, bias network | 22.5 ps | 21.0 ps | -6.5% |
| DCO flicker, stage devices | 17.2 ps | 17.7 ps | +2.7% |
| DCO white | 9.6 ps | 9.4 ps | -2.1% |
| Detector quantisation | 3.2 ps | 3.0 ps | -5.6% |
| Modulator | 1.7 ps | 1.7 ps | |
| Reference | 0.1 ps | 0.1 ps | |
| rms_ps | 30.1 ps | 29.2 ps | -2.9% |

The lock point is band 6, code 170 (code 175 before), because the held-code runs now read the
settled ring, and the ring gain there is 581 ppm a code (564 before). The kick run's ring now runs
at 3.1999 GHz, the frequency it was planned for, so the 24 kicks fall evenly over one cycle; before,
the ring was still speeding up and the kicks spread over 1.7 cycles. Taken with the old gain, the
new run's ISF and noise give 29.9 ps, so about 2.3 of the 2.9% come from the gain and the rest from
the ISF's sampling and the held DCO.

The kick count stays at 24. From the same run, every other kick (12) gives 27.6 ps and every third
(8) 23.2 ps, and a run with 12 kicks (commit d289982) gave 27.6 ps. The ISF falls from its peak to
less than half within a twelfth of a cycle after each zero crossing of r1, and the flicker terms
weigh the ISF by the sign of the stage input, so they depend on where that steep part falls. The
kicks are therefore crowded at the two crossings (see How the bench works), which holds the figure
within 0.8% of 48 kicks (see How many crowded kicks are enough). Placing them needs the unkicked run
of both copies from 0 to 6 ns, which costs about a quarter of one kick run; the bench took 5.5
core-minutes at typical on commit d5b3418 against 5.1 on commit 6aa8809.

The five held points stay as well: leaving out the point at 0.65 of the peak gives 34.4 ps, and
leaving out 0.15 and 0.65 together 15.0 ps, so the interpolation of the noise over the stage input
is itself coarse at five points. Five points a decade instead of ten moved the estimate by 0.02%
(the 12-kick run's spectra taken at every other point).

### Side-by-side runs, KLU, and the kicks in four runs

The fault check reruns this bench alone, with the rest of the machine idle, so its wall time adds
to CI's in full (6.0 minutes in the CI run of commit b60971e). Three changes were tried at typical
on the schematic (`signoff sim ... jitter --corner typical`):

| Run | Kicks | Solver of the transient decks | Pushing runs | rms_ps | Gamma rms, dc | CPU, wall |
|---|---|---|---|---|---|---|
| a862fbb, beside the next run | 2 runs of 12 | default | two at a time, after the noise run | 9.97829 | 0.5457, -0.0178 | 11.50 core-min, 7.0 min |
| trial, beside the run above | 4 runs of 6 | KLU | four at once | 10.069 | 0.5617, -0.0049 | 11.30 core-min, 4.8 min |
| trial, alone | 2 runs of 12 | KLU | four at once | 9.97825 | 0.5456, -0.0178 | 10.73 core-min, 5.9 min |
| the bench now, alone | 2 runs of 12 | KLU | four at once, beside the kicks | 9.97825 | 0.5456, -0.0178 | 10.57 core-min, 5.2 min |

KLU and the order of the runs leave the figure as it was to 0.00004 ps. The bench now solves its
transient decks (`jitter_dco.sp`, `jitter_push.sp`) with KLU, rerun on the default solver where KLU
misses an operating point, and runs the bias lines' pushing and their `.noise` beside the kick
runs, since those depend on the lock point alone. Four kick runs of 6 would save about a minute
more, but they moved the figure by +0.09 ps: every kick lands earlier in its run, the ring read
over the kicks' span runs at 3.1970 GHz against 3.1952, and the ISF's rms rises by 3%. So the ISF
still depends on where in the run the kicks fall by about 1% of the figure, which is more than the
row's margin of 0.02 ps. The kicks stay in two runs of 12, and the spread stands open in
`signoff/pending` as `jitter_kick_placement`. It was not traced further here.

## Assumptions of the estimate

- The ring is linear-time-varying around its limit cycle: 0.25 fC kicks shift the phase by at most
  1.3 ps, and the held stage stands for a node at the same stage input.
- A held stage's noise stands for the node at that input voltage of the moving cycle. The held
  stage's output reaches 0.38 V, the moving ring's only 0.21 V.
- The tail's noise and the rest of the stage's noise are taken to push the output in the direction
  of the stage's state. Each load and each npn is a source of its own that conducts in one half
  cycle. Summing the stage's devices as one state-following source gives 9.93 ps in the run above.
- The bias lines move the ring's frequency as a static shift of the same size would, because their
  noise lies below 50 MHz and the ring runs at 3.2 GHz. The slopes are partial ones, taken at the
  lock code with the other lines held, and the replica's coupling comes from `.noise` of their sum.
- The bias lines' noise is one source for the whole ring. Taken as four independent sources, one a
  stage, the estimate is 11.48 ps on commit aacda7e; the bench prints that figure beside the real one.
- The real lines carry the gates of five stages, as in the DCO, and the held stages sit on the
  copies, so their gates do not load the lines.
- The detector LSB is 8 ps, the value the keeper calibration aims at and the RTL gains assume; it
  is not measured by this bench. Its gain is linear at one LSB per LSB.
- The detector's gain is taken as linear. At 10.3 ps rms the time error often spans more than one
  LSB of 8 ps, so the loop's gain varies with it, which the linear loop does not hold.
- The sigma-delta's code error is white and uniform over one code, with no tones.
- The ISF is the line through 24 kicks crowded at the crossings of r1, which reads the figure
  0.8% above 48 kicks (see How many crowded kicks are enough).
- The noise over the cycle is interpolated between five held input voltages, to which the flicker
  terms are sensitive (see Bench time).

## The model's white jitter: six kicks against the full set

Bench model takes the DCO's white period jitter from the same kick decks and noise deck as this
bench, at the lock points of N = 8 (a 1.6 GHz ring) and N = 16 (3.2 GHz). It used 6 crowded kicks
and now uses this bench's 24. The table gives both at the same band and code and on the same
noise spectra. The 24-kick figures come from bench model (schematic); the 6-kick figures from hand
runs of `dco_noise` with 6 kicks on the same corner's header and cells, which reproduce the 6-kick
figure of the clean-clone CI run of commit 6a50732 to the last digit printed at slow (1.757 ps) and
typical (0.70 ps).

| Corner, lock point | Ring | 6 crowded kicks | 24 crowded kicks | 6 against 24, in power |
|---|---|---|---|---|
| slow, N = 8 (band 4, code 90) | 1572 MHz | 1.757 ps | 1.637 ps (commit 67064cb) | +15% |
| slow, N = 16 (band 7, code 455) | 3231 MHz | 0.591 ps | 0.548 ps (commit 67064cb) | +16% |
| typical, N = 8 (band 2, code 217) | 1594 MHz | 1.112 ps | 1.035 ps (hand run of the bench's `dco_noise`, commit 00c3e16) | +15% |
| typical, N = 16 (band 6, code 165) | 3191 MHz | 0.700 ps | 0.646 ps (commit 6f5d9ea) | +17% |
| fast, N = 8 (band 0, code 68) | 1575 MHz | 1.372 ps | 1.286 ps (commit 00c3e16) | +14% |
| fast, N = 16 (band 3, code 372) | 3212 MHz | 0.461 ps | 0.424 ps (commit 00c3e16) | +18% |

Six crowded kicks read the white term 14 to 18% high in power (7 to 8% in jitter) at every corner and
both points, as the hand reading of the 48 kicks at typical had found (17%). They do not explain
the 1.76 ps and 1.37 ps a period that the model carried at slow and fast. Those were the N = 8 lock
point's jitter, where the ring runs at half the frequency, and the model applied it in every band.
The jitter bench's own figure belongs to N = 16, where both kick sets read 0.42 to 0.70 ps. The two
points give the jitter's law in frequency, a power of 1.52 at slow, 0.68 at typical and 1.56 at
fast, and the model now scales its jitter with it (see the note on the model fit). From the 24-kick
runs of slow, each half of 12 kicks (every other phase) reads 1.3 to 1.5% above the 24 (1.659 and
1.661 ps against 1.637 ps at N = 8, 0.555 and 0.556 ps against 0.548 ps at N = 16, hand readings of
the bench's own data), so 12 kicks would serve nearly as well at half the kick runs' cost.

The two noise points cost bench model's fit 13.5 core-minutes at slow (commit 67064cb), and the
whole fit took 30.7, 20.1 and 21.3 core-minutes at slow, typical (one point, commit 6f5d9ea) and
fast (commit 00c3e16), against 15 to 19 before and the 10 planned. The jitter bench was not run at
slow and fast on the DCO's second cut, because the cut was not in this design when these runs were
made.
