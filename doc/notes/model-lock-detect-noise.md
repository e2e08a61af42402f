# Cold start out of lock at fast in the model with DCO noise

In bench model at fast (schematic, commit c0a6cb6) the cold start to 1.6 GHz finds band 3, code
352, and phase acquisition holds the phase error at 12.2 ps rms from 175 us to the end of the run
at 500 us, with the detector saturated in 2.6% of the cycles. The internal lock never
comes, so the sequencer stays in phase acquisition, calibration never starts and locked never
rises. cold_start_us is therefore not printed at fast.

The lock detector asks for 28 of 32 cycles with magnitude 0, that is, with the phase error inside
one LSB (about 8 ps) in 28 of 32 cycles. In that run 45% of the cycles lie within 8 ps, so the
condition is practically never met.

The phase error comes from the DCO's white period jitter, which the fit takes at one lock point and
the model applies in every band. At fast that point is N = 8 (a 1.6 GHz ring, 1.149 ps a period),
because the bandwidth case runs where the DCO's step a code is largest. At N = 16 the ring runs
twice as fast. If the current noise and the ISF stayed as they are, the period jitter would scale
as the period to the power 1.5 and be about 2.8 times smaller there, so the model overstates the
noise of the cold start at fast. At typical the point is N = 15, next to N = 16, and the cold start
locks after 188 us with the phase error at about 7 ps rms.

Two things stay open:

- The model carries one DCO jitter for every band. It should carry one for each band, or scale it
  with the period, so that each case sees the noise of its own lock point.
- The lock criterion leaves little room for noise. The phase error that the DCO's white jitter
  alone gives in lock is 7 to 12 ps rms over the corners (bench model, typical, slow and fast), near
  the LSB, so a detector that asks for magnitude 0 in 28 of 32 cycles can refuse a loop that is in
  lock. The logic's lock criterion was not changed.

Bench model at fast on commit 2909c42 (fit at 6.25 ps, DCO white jitter 0.886 ps a period at
N = 8) shows the same: phase acquisition from about 170 us to the end at 500 us with the phase
error at 10.6 ps rms, and no internal lock, so cold_start_us is not printed at fast. The CI run of
commit 6c62611 had printed 461 us there, 39 us before the case ends. With the error at about 10 ps
rms against a first threshold near 6.5 ps, whether 28 of 32 cycles fall inside it before 500 us
depends on the noise draw, so that figure was no margin.
