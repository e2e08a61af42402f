# Detector: offset of the generator pair with mismatch

The pair is two mirrored follower generators, each with its keeper bank, behind the kit's input
buffers (see "Detector: generator with keepers gated from a follower on t"). Its offset is the input
time at which the two outputs cross, and the specification allows 8 ps in every one of 30 mismatch
samples at typical (row tda_offset, keeper code 8). The tda bench finds that crossing by bisection.

Before this work the schematics read 0.125 to 10.375 ps, with 3 samples over 8 ps (`signoff sim
signoff/tda.toml tda --corner typical --schematic --samples 30`). The signed crossings, which each
run prints in its log, have a sigma of 4.30 ps and a mean of +0.22 ps.

## Which devices set the offset

We shifted one device of generator a at a time, with the kit's mismatch switched off, and read the
output skew (ya minus yb) of a single compare at zero input time. The bench's own netlist was used,
with the delay lines and SAFFs as load. Three shifts were made on each device: 5 mV on the gate (a
threshold shift), 2 nm more channel length, and 1% more width (a current factor). The skew at +2 and
-2 ps input gives the gain, 7.42 ps of output for 1 ps of input, which refers each skew to the
input.

The kit's mismatch has three parts for each device. The threshold sigma is 3.9 mV um (NMOS) or
2.2 mV um (PMOS) over the square root of the gate area, the current factor 0.5% um or 0.33% um over
the same root, and the length and width errors are 2 nm and 4 nm whatever the area. The length
error is therefore 1.5% of a 0.13 um channel, and only a longer channel reduces it. Each device's
share is the root sum of squares of the three parts, and the pair's is that of both generators.

| Device | Gate area | Threshold sigma | Input shift for 5 mV | Input shift for 2 nm | Pair share (rms) |
|---|---|---|---|---|---|
| MKB (B-PMOS, 4 / 0.13 um) | 0.52 um² | 3.05 mV | 1.71 ps | 1.48 ps | 2.61 ps |
| MN1B (nand1, gate r) | 0.42 | 6.02 | 0.84 | 0.12 | 1.65 |
| MN2B (nand2, gate t) | 0.78 | 4.42 | 1.07 | 0.22 | 1.63 |
| MN2A (nand2, gate in2) | 0.78 | 4.42 | 0.86 | 0.18 | 1.19 |
| bank C-PMOS, codes 1 to 8 | 0.44 | 3.30 | 1.14 | 0.61 | 1.18 |
| MKC (base C-PMOS) | 0.18 | 5.16 | 0.54 | 0.44 | 1.05 |
| MN1A (nand1, gate in1) | 0.42 | 6.02 | 0.48 | 0.08 | 0.88 |
| MPO1 (output buffer, on r) | 0.13 | 6.10 | 0.36 | 0.31 | 0.78 |
| MF, MNO1, MP1A, MP2A | | | | | 0.29, 0.22, 0.16, 0.16 |
| ML, MP1B, MP2B | | | | | under 0.06 each |

The eight bank segments were shifted together. Their length errors are independent, so their share
uses the segments' own widths, which divides the joint figure by 2.8. The shares add to 4.20 ps rms
against the 4.30 ps measured, so the list is complete enough to size from. The caps' mismatch was
not included (0.14% for CR).

The B-PMOS is the largest term by far, and half of it comes from its length error, which its 4 um
width does nothing for. The four nand devices follow with 1 to 1.7 ps each, mostly threshold. MN2B
is no longer the largest term since the stacks went to 0.3 um channels.

## Attempts

Each attempt keeps the circuit and the keeper code 8, and adds to the one before it. The offset
figures come from `signoff sim signoff/tda.toml tda --corner typical --schematic --samples 30`, the
output rise times from `signoff sim signoff/tda.toml tda --schematic --samples 0` (zero input, all
three corners). The gain is the output skew for 1 ps of input, from hand runs of the bench's netlist
without mismatch at +2 and -2 ps.

| Attempt | Change |
|---|---|
| 1 | MKB 4 / 0.13 um to 6.2 / 0.2 um in 2 fingers, so its length error falls by a third and its area grows 2.4 times |
| 2 | as 1, and the nand stacks 0.42 um long with the same W/L (MN1A, MN1B 2.0 um; MN2A, MN2B 3.7 um), twice the area. CT goes from 14.4 to 5.4 fF (1.85 um square), because the larger MN2B gate adds about 9 fF to t |
| 3 | as 2, and MKB 8 / 0.26 um, MKC 2.2 / 0.2 um. CS goes from 10 to 2.7 fF (1.3 um square) to take back most of the gate capacitance that both add to s |

| Attempt | Worst | Over 8 ps | Sigma, signed | Sigma, magnitudes | Mean |
|---|---|---|---|---|---|
| before | 10.375 ps | 3 | 4.30 ps | 2.86 ps | +0.22 ps |
| 1 | 9.375 | 1 | 3.62 | 2.18 | +0.62 |
| 2 | 7.375 | 0 | 2.78 | 1.54 | +0.51 |
| 3 | 8.625 | 1 | 2.90 | 1.88 | +0.57 |

| Attempt | Rise, typical | Rise, slow | Rise, fast | Gain, typical | Gain, slow | Gain, fast |
|---|---|---|---|---|---|---|
| before | 0.863 ns | 1.319 ns | 0.623 ns | 7.42 | 7.83 | 6.11 |
| 1 | 0.833 | 1.212 | 0.617 | 6.82 | 5.71 | 6.54 |
| 2 | 0.809 | 1.195 | 0.581 | 8.66 | 6.82 | 7.82 |
| 3 | 0.779 | 1.165 | 0.562 | 6.10 | 5.07 | 5.74 |

With in2 1 ns late (hand run at typical, no mismatch), t waits at 0.91 V before, 0.85 V with
attempt 2 and 0.86 V with attempt 3, so the B-PMOS still holds it near its balance.

The transistor gate area of one generator is 7.3 um² before, then 8.0, 10.4 and 11.5 um². The MIM
area falls from 69 um² to 63 um² (attempt 2) and 58 um² (attempt 3), so none of the three grows the
generator's devices by more than 1.6 times.

Attempt 1 came out close to what the shares above predicted (3.70 ps). None of the attempts slows the pair,
and every output rises earlier. What they cost is gain at slow. The longer B-PMOS lowers it there
by 27%, so the calibration would need a higher keeper code at slow and has less range left above
it. Attempt 2 recovers part of that (6.82 at slow) and raises the gain at typical and fast by 17
and 28%, so code 8 no longer gives the same gain at typical. Attempt 3 removes another 1.1 ps of
expected offset on paper, but the measured sigma rose to 2.90 ps and the gain fell at every corner,
to 5.07 at slow. We have not found why. A lower gain makes the output stages and the kit buffers
count for more, and the extra load on s changes the loop that holds t. Sample 8 is the worst in all three attempts (+9.375,
+7.375 and +8.625 ps), so some of its offset lies in devices that none of them touched, such as the
bank segments, MPO1 or the kit buffers.

Attempt 2 is the one to carry forward. It is the only one that meets the row on the schematics,
with 0.6 ps to spare, and it costs 13% of the gain at slow. It is not in the design yet: the drawn
pair and every detector and loop figure are still on the sizes before these attempts. Before it can
stand, the layout must follow the new sizes and the calibration has to pick the keeper code again
at each corner. The extracted pair's worst sample was 14.625 ps against 10.375 ps on the schematics
before this change, so 0.6 ps of margin on the schematics is not enough to expect the extracted row
to pass, and the row stays open with the extracted figure.
