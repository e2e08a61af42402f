# Detector: SAFF output latch gave hysteresis

With the NAND output latch driven straight from o1 and o2, the sign thresholds depended on the
direction of the sweep. The nominal pd_offset deck (fb stepping later) flipped up0 at +3.25 ps and
dn0 at -1.25 ps, and the same deck stepping the other way flipped up0 at +1.25 ps and dn0 at
-3.25 ps, so each output held its last state for about 2 ps of input. The cause is that the latch
loads o1 and o2 unequally: a NAND input sees the channel of its series NMOS only while the other
output holds the stack open, so the side that won last time carries less charge.

The fix follows the modified SAFF of "Time Amplifier Based Bang-Bang Phase Frequency Detector in
0.18 um CMOS Technology" (section IV): two equal inverters isolate o1 and o2, and a NOR latch holds
the result. After that the forward sweep gave +2.75 ps and -2.75 ps, symmetric as the mirrored
circuit must be.
