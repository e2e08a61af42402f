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

## Lock criterion with margin against the loop's own noise

The lock detector now judges a window of 32 samples by what a loop held by its own noise looks like,
instead of asking for a phase error inside one LSB. A window passes when it holds at most 16
saturated samples, when the saturated samples of one sign outnumber those of the other by at most 8,
and when the detector values (in half LSB, +-1 to +-7) add up to at most 128 either way. A loop
that slips cycles saturates nearly every sample, a pull-in gives a long saturated run of one sign,
and a steady error beyond 2 LSB moves the sum, so none of them passes. Loss of lock is unchanged
(64 saturated samples of one sign, or a counted frequency error above 1% in the locked state).

The limits were set from the phase error's spread in the model at the noisiest corner's DCO jitter.
The parameter file `dco_jitter.params` is the typical file with 1.76 ps a period of DCO white
jitter (the slow fit's, the largest of the three corners) and 1 ps rms on the reference. With the
old detector (logic of commit 31c4555, seed 1), the loop held the phase error at the figures below
from 150 us on, and the window statistics were read from the trace by decoding each sample with the
thresholds of its keeper code.

| Keeper code, state | Phase error | Saturated in 32 (median, 99.9%, largest) | Sign imbalance (largest) | Sum (99.9%, largest) | Windows that pass |
|---|---|---|---|---|---|
| 8 (written, no calibration), phase acquisition | 19.1 ps rms | 8, 18, 20 | 7 | 66, 70 | 99.73% |
| 6 (calibration failed), locked in tracking, seed 3 | 18.2 ps rms | 3, 10, 12 | 6 | 102, 114 | 100% |
| 6, phase acquisition | 18.2 ps rms | 3, 10, 11 | 6 | 74, 80 | 100% |

Lock needs one window that passes, so the criterion reports lock within a window or two of the loop
settling. At 1.5 times the jitter (2.64 ps a period, a scratch parameter file) the cold start still
locks at seeds 1 and 2, with 25.8 ps rms in lock on keeper code 6 and 98% to 99.5% of the windows
passing. The noiseless
cases lock a little earlier than before (retarget_drift 0.56 us after each write against 0.71 us),
because a window no longer has to sit inside one LSB.

The logic bench's lock_noise case runs a cold start on `dco_jitter.params`. With the old detector
it failed on a scratch copy of the tree (`locked` low at 400 us, phase acquisition never left). With
the new criterion the internal lock comes at every seed from 1 to 5, and `locked` rises at 198.3 us
(200.6 us with the longer bias wait of the sequencer note).
The keeper calibration still fails at this noise: its trials count a trial as lost when any of the
last 8 of its 12 settling cycles is saturated, which a quarter of the samples are, so after 4 lost
trials `cal_failed` is set, the keeper code returns to 6, and the sequencer searches again and
relocks without calibrating (one fallback in the case). A 16 ps calibration step read against 19 ps
rms of phase error also says little about the keeper code, so calibration at this noise needs
averaged trials, which are not built.

## Cold start over five seeds

Bench model now runs the cold start with seeds 1 to 5 of the reference's and the DCO's jitter and
prints each seed's lock time. The figure is the slowest seed, and a seed that ends out of lock
leaves cold_start_us unprinted. With the DCO's jitter fitted at N = 8 and N = 16 and scaled between
them, the cold start at 1.6 GHz runs on N = 16's own jitter (0.55, 0.65 and 0.42 ps a period at
slow, typical and fast) instead of N = 8's (1.76 and 1.37 ps at slow and fast before). Every seed
locks at every corner.

| Run | Seeds 1 to 5 (us) | cold_start_us |
|---|---|---|
| slow, bench model on commit 67064cb (lock criterion of 31c4555) | 186.72, 187.89, 187.37, 186.78, 187.43 | 187.89 (seed 2) |
| slow, the same fit, cases by hand with the model of commit 6f5d9ea | 186.11, 186.15, 186.47, 186.06, 186.12 | 186.47 (seed 3) |
| typical, fit of bench model on 6f5d9ea with the jitter of both points, cases by hand | 187.58, 187.81, 187.84, 187.59, 187.85 | 187.85 (seed 5) |
| fast, bench model on commit 00c3e16 | 185.28, 185.39, 185.34, 185.33, 185.32 | 185.39 (seed 2) |

The cold start at slow held with the former lock criterion as well, once the jitter at N = 16 was
its own, so its loss of lock in the CI run of commit 31c4555 came from the model's jitter more than
from the criterion. The logic's bias wait of eight filter time constants and its later repairs are
not in these runs.
