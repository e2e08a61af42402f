# The model at slow

## DCO walk

The model's fit reads each held code from the crossings of the DCO output between 8 ns after the
register bank's capture and the next capture. With 10 ns slots that window is 2 ns, and at slow
(ss, 125 C, 1.14 V) the lower bands run at 0.71 to 1.66 GHz, so band 0 gave two or three crossings
and the fit stopped ("fewer than four crossings"). The 8 ns are the DAC's settling and cannot be cut.

Fixed in the bench: a setting that reads fewer than six crossings is walked again in a slot sized
for six after the same 8 ns (11 to 14 ns at slow, 11 to 12 ns for bands 0 and 1 at typical), from a
rough frequency read over its first slot. The register bank's clock became a PWL with one edge a
slot, so slots can differ in length. At slow 11 of the 24 settings of the first walk were walked
again (bench model, slow, schematic, commit e9dc76c).

| Band | Code 0 | 256 | 511 |
|---|---|---|---|
| 0 | 713.6 | 844.6 | 969.3 |
| 3 | 1220.5 | 1448.1 | 1659.9 |
| 6 | 1941.9 | 2279.3 | 2598.1 |
| 7 | 2394.8 | 2816.4 | 3198.2 |

DCO frequency in MHz, same run.

## N = 16

Band 7 tops out at 3198.2 MHz, 0.06% short of the 3200 MHz that N = 16 needs, so the fitted table
holds no lock code for N = 16 (the DCO's out_max miss, which the DCO's own bench reports). The bench
says so, and the cold start, which locks at 1.6 GHz, ends out of lock, so cold_start_us is not
printed and its row fails as not measured. The other cases do not use N = 16 and run: retargets from
N = 10 to 12 and the bandwidth at N = 13.

## Figures

Bench model, slow, schematic, commit e9dc76c. That run still exited with 1 because of the cold
start, so signoff took none of its values; the figures below are from its log. Commit c0a6cb6 lets
the other rows be judged.

| Figure | Slow | Limit |
|---|---|---|
| retarget_us | 0.315 | at most 2 |
| retarget_drift_us | 0.305 | at most 2 |
| acq_bandwidth_mhz (N = 13) | 5.83 | at most 10 |
| gear_ratio | 1.02 (tracking 5.95 MHz) | at most 0.8 |
| cold_start_us | no figure, no lock code for N = 16 | stretch |

The DCO's white period jitter is 1.155 ps a period at the first walk's lock point of N = 9, and the
phase error in lock is 10.5 ps rms in the acquisition gear and 11.1 ps in the tracking gear, with
the detector saturated in 2 to 3% of the cycles.

gear_ratio is missed at slow. The tracking gear's response scatters from one frequency bin to the
next (0.68, 0.57, 0.31, 0.38 from 6 to 13 MHz), because the stimulus is the reference's own 0.2 ps
of period jitter, and at slow the DCO's jitter, uncorrelated with it, is several times larger in
fb. The first crossing of 0.707 then moves with small changes. Part of it may be real: in
saturated cycles both gears apply the same 4-code slew. Not fixed; a stronger, known stimulus (for
example a larger reference jitter whose own share of the phase error is kept small) would separate
the two.
