# Random jitter: a linear estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter of the PLL is an estimate, never a simulated figure. The jitter bench builds it from three
simulated pieces: the current noise at a ring node from `.noise` at bias points of the cycle, the
impulse sensitivity function (ISF) of that node from charge kicks, and the DCO gain at the 1.6 GHz
lock point. It then shapes each source by the loop's linear transfer in the tracking gear and
integrates from 10 kHz to 50 MHz at 1.6 GHz. The jitter of a noiseless transient (the loop bench's
period jitter) is deterministic and is never counted here.

## How the bench works

| Step | Deck | What it gives |
|---|---|---|
| lock point | `jitter_dco.sp`, two copies at codes 0 and 511, then at the code found and 16 codes apart, each read from 3 to 6 ns | band and code for a 3.2 GHz ring, ring gain in Hz a code |
| ISF | `jitter_dco.sp`, a reference copy and a kicked copy at the lock code, 12 differential kicks of 0.25 fC on r1 from 3.5 ns on, five cycles apart and stepping through the phase, in two runs side by side | phase shift of each kick, node capacitance from the first kick's step, charge swing |
| noise | `jitter_noise.sp`, a stage on the real DAC and replica held at five input voltages from 0 to the ring's peak, with the next stage as load, and a copy on noiseless copies of vtail and vpl | differential current noise at the stage output, white (at the ring frequency) and flicker (K/f below 100 kHz), shared and local |
| loop | RTL parameters of `rufous_logic` | tracking-gear words KP_TRK and KI_TRK, the detector LSB the gains were built for |

Every deck runs at the corner's models through the cells that signoff hands over, so nothing of
the circuit is typed into the bench. The copies in `jitter_dco.sp` are the DCO without its register
bank (`benches/dco_held.sp`, the lines of spice/dco.sp less the twelve flip-flops), whose DAC holds
its code from the operating point on. The ring then runs at its settled frequency within about
2 ns, and a copy costs about 2.5 times less to simulate than through the bank.

Each kick's phase shift is the mean shift of the kicked copy's zero crossings against the
reference copy, from 2.5 cycles after the kick to the next kick, less the same mean before it.
Rising and falling crossings are paired apart, so a slip of half a period fails the bench rather
than hiding. With h the phase advance per coulomb, the ISF normalised to the node's charge swing is
Gamma = h q_max, where q_max is the differential node capacitance times the ring's differential
amplitude. Only h enters the phase noise, so the normalisation does not move the figure.

The noise at phase x of the cycle is read from the held points by the stage input |v_in(x)| of the
reference copy. For each of the four stages the white noise adds <h^2 W(x)> to the phase's random
walk, and flicker adds <h sgn(v_in) sqrt(K(x))>^2 / f. The noise of the DAC and replica (shared
minus local) reaches every stage at once, so its flicker term is summed over the four stages before
squaring. The free ring's time error is then S_x(f) = (white + flicker / f) / ((2 pi f)^2 (2 pi f_ring)^2).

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

Run: jitter bench, typical corner, schematic of every DCO cell, `build/signoff/jitter-typical`.

| Quantity | Value |
|---|---|
| lock point | band 5, code 397 (ring at 3.217 GHz once settled, see below) |
| ring gain | 1.263 MHz a code (395 ppm), 3.95 ps a reference cycle a code |
| ISF | Gamma rms 0.574, dc -0.007, on 43.8 fF differential at 0.215 V amplitude (9.40 fC) |
| white current noise, held stage | 7.6 to 9.5 pA/rtHz differential over the cycle |
| flicker current noise at 1 MHz, held stage | 19 pA/rtHz at the crossing to 97 pA/rtHz switched |
| tracking gear | g_p 0.0904, g_i 0.00193, closed-loop -3 dB at 2.08 MHz |
| rms_ps (estimate) | 32.9 ps, 10 kHz to 50 MHz at 1.6 GHz |

| Source | Estimate, ps rms | Share of the power | Planned, ps rms |
|---|---|---|---|
| DCO flicker, DAC and replica | 26.7 | 66% | 2.8 (all DCO) |
| DCO flicker, stage devices | 16.4 | 25% | |
| DCO white | 9.3 | 8% | |
| detector quantisation | 3.9 | 1.4% | 0.7 |
| sigma-delta | 1.2 | 0.1% | 1.5 |
| reference | 0.13 | below 0.1% | 0.2 |

The specification's limit is 10 ps (typical only) and the stretch goal 7 ps, so both rows are
missed. Earlier runs of the bench with the kicks landing at other phases gave 32.6 and 32.7 ps,
so the sampling of the ISF moves the figure by about 1%. `doc/plots/phase_noise.png` shows the phase noise of each source and the total; it is
made by `tools/plot_phase_noise.py` from the run folder. The bench took 8 min of one core (7 min 38 s
in the run above), most of it in the ISF transient.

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
(8) 23.2 ps, and a run with 12 kicks (commit d289982) gave 27.6 ps. The ISF falls from its peak to less than half
within a twelfth of a cycle after each zero crossing of r1, and the flicker terms weigh the ISF by
the sign of the stage input, so they depend on where that steep part falls. 12 evenly spaced kicks
do not resolve it, and from the trend (8, 12 and 24 kicks) 24 still read 2 to 5% low. Kicks placed
densely around the two crossings and sparsely elsewhere would resolve the shape with fewer runs;
that is not built.

The five held points stay as well: leaving out the point at 0.65 of the peak gives 34.4 ps, and
leaving out 0.15 and 0.65 together 15.0 ps, so the interpolation of the noise over the stage input
is itself coarse at five points. Five points a decade instead of ten moved the estimate by 0.02%
(the 12-kick run's spectra taken at every other point).

## Assumptions of the estimate

- The ring is linear-time-varying around its limit cycle: 0.25 fC kicks shift the phase by at most
  1.3 ps, and the held stage stands for a node at the same stage input.
- A held stage's noise stands for the node at that input voltage of the moving cycle. The held
  stage's output reaches 0.38 V, the moving ring's only 0.21 V.
- Every flicker source is taken to push the output in the direction of the stage's state, as the
  tail current does. That gives the largest upconversion. A source of fixed sign on a symmetric
  waveform would cancel, so the stage-flicker term is an upper bound.
- The DAC and replica's flicker is taken as one source on all four stages. Taken as four
  independent sources the estimate is 23.4 ps; the bench prints that figure beside the real one.
- The shared noise is the held stage on the real bias minus the copy on noiseless bias, floored at
  zero where the replica's feedback makes the difference negative.
- The detector LSB is 8 ps, the value the keeper calibration aims at and the RTL gains assume; it
  is not measured by this bench. Its gain is linear at one LSB per LSB.
- At this much jitter the detector saturates often, so the linear loop itself is only a guide; the
  figure says that the DCO's noise is far too high, not by how much exactly.
- The sigma-delta's code error is white and uniform over one code, with no tones.
- The ISF is sampled at 24 evenly spaced kicks, which read the flicker terms a few percent low
  (see Bench time).
- The noise over the cycle is interpolated between five held input voltages, to which the flicker
  terms are sensitive (see Bench time).
