# Detector: mismatch offset of the follower generator

The first follower generator, with 0.13 um nand stacks (MN1A and MN1B 0.6 um in four fingers,
MN2A and MN2B 2 um), failed pd_offset at typical. Over 30 mismatch samples at code 7 the sign
flip lay between 0.25 ps and 14.75 ps, sample 30 read 11.25 ps, and in sample 5 up0 never set
within the +15 ps sweep, so the row had no figure. Before mismatch the same deck read 2.25 ps.

The generator's output time at zero input is long (about 0.6 ns) and set by the net current on r,
a difference of the nand2 pull-down and the keepers, so a small current error in one generator
moves its output time by many picoseconds. A hand run of one mirrored pair at code 7 changed one
device of one generator by 2% and read the output offset at zero input.

| Device | Output offset for 2% | Input offset for 2% |
|---|---|---|
| MN2B (nand2, gate t) | 11.9 ps | 1.8 ps |
| MKB (B-PMOS) | 6.3 ps | 1.0 ps |
| MN2A (nand2, gate in2) | 6.2 ps | 0.9 ps |
| MN1B (nand1, gate r) | 5.7 ps | 0.9 ps |
| C-PMOS segments together | 4.9 ps | 0.7 ps |
| MKC (base C-PMOS) | 2.5 ps | 0.4 ps |
| MN1A (nand1, gate in1) | 2.0 ps | 0.3 ps |
| MF (follower) | 0.8 ps | 0.1 ps |

MN2B and MN1B combine the largest sensitivity with the smallest area, so both nand stacks now use
0.3 um channels (MN1A and MN1B 1.38 um, MN2A and MN2B 2.6 um), which is 5 and 3 times the area.
The larger MN2B gate adds to t, so CT drops from 20 fF to 14 fF.
