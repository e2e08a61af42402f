# Detector: SAFF aperture gave a dead zone at the sign

With the sign SAFFs sampling the other generator's output directly, both up0 and dn0 read 1 at
4 ps input (hand run pd1 at code 8): the StrongARM decides about 35 ps after its clock edge, so a
data edge that comes up to 35 ps late still counts as early. The up0 flip would sit near -6 ps.

The fix is a pre-delay of two inverters in front of every tap (tap0), so the sign SAFF sees the
other output as late as its own aperture. With 8/4 um inverters the nominal pd_offset run put the
up0 flip at +3.25 ps and the dn0 flip at -1.75 ps. The first pre-delay of 4/2 um inverters was too
slow (65 ps) and moved the up0 flip to +6.25 ps.
