# Model fit and the model bench

The bench `model` (`benches/model.py`) fits the block parameters of the real-number model on
transistors at the corner, writes them to `model_params.txt` in its run folder, builds the
closed-loop model with `make model`, and runs it on the cases in `model/cases/`. Every figure
that it prints comes from the model, and every fitted value from the schematics at that corner.
ngspice runs one deck at a time.

## Fit

Each block has its own deck, which the bench fills with the corner's header and cells and a few
`.param` values.

| Block | Deck | What runs | Parameters |
|---|---|---|---|
| DCO | `benches/model_dco.sp` | `dco` with its CML /2, converter and an inverter as load, from the bias cell; band and code walk through 6 ns slots and are captured by the DCO's own register bank | `dco_mhz`, from the crossings of the DCO output 4.0 to 5.9 ns after each capture |
| divider | `benches/model_divider.sp` | `divider` behind the real CML /2, driven by CML levels at 2N x 100 MHz through 500 ohm, at N = 8, 12 and 16 | `divider_delay_ps`, from the /2 output's rising edge that launches the retiming clock edge to fb, linear in N between |
| detector | `benches/model_pd.sp` | `phase_detector` with its keeper code through kit buffers, fb 1.5 ps later at each compare from 60 ps early, 81 compares, at keeper codes 0, 5, 10 and 15 | `pd_offset_ps` (mean of the sign flips), `pd_threshold_ps` (half the distance between the up and down flips of a level), log-linear in keeper code between |

The DCO walk runs twice: every band at codes 0, 256 and 511, then codes 128 and 384 in every band
that holds a lock point of N = 8 to 16 (the band whose mid-code frequency is nearest, as band
search picks it). The first slot of each walk is a spare for the ring's start-up. The reference
jitter is the input's own 0.2 ps. The DCO's random jitter needs the jitter bench's `.noise` and
impulse-sensitivity estimate, which is not built, so `dco_jitter_ps` is 0 and the model's only
noise is the reference and its own quantisation.

Note that the tail DAC still creeps after a capture. In the coarse walk at typical the frequency
still moves by about 0.1% a nanosecond 4 ns after a 256-code step, so a held-code value can read
up to about 0.2% (four codes) below or above its settled value. A longer slot costs about 1.3 s
of CPU a nanosecond. The values are also held-code values, not values under the loop's own
conditions (code path toggling, modulator dithering), which the loop bench found 0.5% apart.

## Fitted parameters

Bench `model`, typical, schematics of commit c8b4a32:

| Band | Code 0 | 128 | 256 | 384 | 511 (DCO, MHz) |
|---|---|---|---|---|---|
| 0 | 1344.8 | 1436.8 | 1521.1 | 1609.2 | 1693.7 |
| 1 | 1503.4 | 1602.7 | 1703.3 | 1791.3 | 1886.5 |
| 2 | 1784.2 | 1903.8 | 2011.2 | 2126.3 | 2235.2 |
| 3 | 2100.2 | 2236.9 | 2376.0 | 2497.3 | 2627.6 |
| 4 | 2425.2 | 2585.5 | 2725.4 | 2878.2 | 3021.4 |
| 5 | 2693.2 | 2864.7 | 3038.6 | 3188.3 | 3349.8 |
| 6 | 3175.1 | | 3560.0 | | 3937.0 |
| 7 | 3711.2 | | 4173.0 | | 4587.7 |

The divider's delay is 454.6, 465.1 and 470.9 ps at N = 8, 12 and 16. The detector's sign flips
at +0.75, +2.25, +3.75 and +5.25 ps at keeper codes 0, 5, 10 and 15 (mean +3.0 ps, on a 1.5 ps
grid), and its level thresholds are:

| Keeper code | Level 1 (ps) | Level 2 | Level 3 |
|---|---|---|---|
| 0 | 6.75 | 11.25 | 14.25 |
| 5 | 11.25 | 18.75 | 24.00 |
| 10 | 15.00 | 26.25 | 32.25 |
| 15 | 20.25 | 33.75 | 41.25 |

The fit takes 417 s of CPU at typical, and the whole bench 504 s.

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

Bench `model`, model fitted at each corner:

| Figure | Typical | Limit |
|---|---|---|
| retarget_us | 0.325 | at most 2 |
| retarget_drift_us | 0.325 (+1% and -1%) | at most 2 |
| acq_bandwidth_mhz | 14.2 (N = 11) | at most 10 |
| gear_ratio | 0.836 (tracking 11.8 MHz) | at most 0.8 |
| cold_start_us | 187.2 | stretch, none |
| entry 4 codes, early / late: settled, locked (us) | 1.32, 1.63 / 1.77, 2.33 | |
| entry 13 codes, early / late: settled, locked (us) | 26.5, 27.1 / 26.8, 27.4, one fallback each | |

At typical the table puts N = 10 at code 242.7 of band 2 and N = 12 at code 281.3 of band 3, both
near mid-band, so the case of two lock codes at opposite ends of their bands does not arise from
the fitted table. The drift moves them to 220 and 257 (+1%) or 266 and 307 (-1%). The table's own
entry for N = 12 lands 0.2 codes from lock, and the 4-code and 13-code cases land 3.8 and 12.7
codes above it. With 4 codes the loop stays in phase acquisition and settles within the 2 us of
the retarget row in both cases, though with the first edge late the locked flag comes at 2.33 us.
With 13 codes the sequencer falls back to frequency acquisition once and relocks after about 27 us.
