# Detector: SAFF aperture gave a dead zone at the sign

With the sign SAFFs sampling the other generator's output directly, both up0 and dn0 read 1 at
4 ps input (hand run at code 8, one cycle a point): the StrongARM decides some 35 ps after its clock
edge, so a data edge up to that late still counts as early, and the up0 flip would sit near -6 ps.

The fix is a pre-delay of two inverters in front of the taps (tap0), so the sign SAFF sees the other
output delayed by about its own aperture. The nominal pd_offset deck at typical, run outside signoff without
mismatch, put the flips as follows.

| Pre-delay inverters | up0 flip | dn0 flip |
|---|---|---|
| 4/2 um | +6.25 ps | -3.75 ps |
| 8/4 um | +3.25 ps | -1.25 ps |
| 8/4 um, isolated SAFF latch, wider generator | +2.75 ps | -2.75 ps |
| 16/8 um, as above | +1.75 ps | -2.75 ps |

With the final keeper bank the pd_gain bench at code 8 puts the flips at +2.5 ps and -2.5 ps. The
remaining dead zone of about 5 ps means the pre-delay is still some 14 ps longer than the aperture,
and it is the main part of the pd_offset figure at typical (0.75 to 3.25 ps over five mismatch
samples).

With the follower generator the pd_gain bench puts the sign flips at +1.5 ps and -1.5 ps at the
calibrated code of each corner, and the nominal pd_offset deck at typical (code 7) reads 2.25 ps.
