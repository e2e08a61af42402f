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
0.3 um channels (MN1A and MN1B 1.40 um, MN2A and MN2B 2.6 um), which is 5 and 3 times the area.
The larger MN2B gate adds to t, so CT drops from 20 fF to 14 fF.

## Bench: the flip by bisection

The pd_offset deck first stepped fb 0.5 ps a cycle against ref over 61 compares of 2.5 ns, 154 ns
of transient at a 10 ps step limit. That took about 3.3 core-minutes a sample, 99 core-minutes for
the 30 samples at typical. The deck now finds the flip by bisection inside one ngspice run, in
short transients that each judge one input time.

| Part of a trial | Value |
|---|---|
| lead-in compare | fb 16 ps ahead of ref at 0.1 ns, so up0 is cleared and the judged compare starts from a compare's state, not the operating point's |
| judged compare | 2 ns later, fb at the trial's input time tin |
| length | 1.6 ns after the judged ref edge, 3.7 ns in all, at the old 10 ps step limit |
| decision | up0_in at the end of the transient, set means fb is later than the flip |
| search | -16 to +16 ps halved 7 times, so the flip lies within 0.125 ps of the printed value |

Each trial moves fb's second edge to tin with `alter` on fb's source. The first form of the deck
set tin with alterparam and a reset, but a reset parses the netlist again, and ten resets of this
deck took 11.4 s of CPU against 1.1 s for a run with none. A trial costs about 1600 Newton
iterations (210 for the operating point, 445 time points), so a sample costs about 11,200. A 31 ns
slice of the old deck took 9761 iterations, which puts the whole scan near 48,500.

The run is void, and prints no offset_ps, when a lead-in sets up0 (the flip lies below the
lead-in), when up0_in ends between 0.2 and 1 V, or when the bracket never leaves an end of the
span. A hand run with the span cut to -4 to +4 ps voided sample 3 (flip at +7.9 ps) and, with the
lead-in at -4 ps, sample 5 (flip at -6.1 ps). The same cut through `signoff sim` reported the row
as not measured.

### Mismatch across reset

A copy of the deck (then with 2.5 ns between the compares) ran four trials at 2, 2, -6 and 2 ps,
with alterparam and a reset before each, through `signoff sim` at typical for samples 1 and 2. It
read the judged compare's output times.

| Sample | tin | ya rise | ya - yb | up0, dn0 |
|---|---|---|---|---|
| 1 | 2 ps, three times | 3370.1 ps each time | 21.675 ps each time | set, clear |
| 1 | -6 ps | 3340.15 ps | -29.112 ps | clear, set |
| 2 | 2 ps, three times | 3426.29 ps each time | 26.021 ps each time | set, clear |
| 2 | -6 ps | 3391.02 ps | -46.894 ps | clear, set |

The two samples differ by 56 ps in ya and by 4.3 ps in the skew, while the repeats of one sample
agree in every printed digit, before and after another input time. So a reset keeps the sample's
mismatch, and a bisection with resets judges one circuit. `alter` parses nothing again, and a hand
run of sample 2 that moved fb with it gave the same seven decisions and the same flip as the run
with resets.

### The decision at the flip

Near the flip the up0 SAFF is slow. In sample 2 (hand runs, flip between 0.95 and 0.975 ps) its
o1 fell 1.04 to 1.08 ns after the judged ref edge for every tin from 0.875 to 1 ps, close to the
fall of its clock ya at 1.14 ns, which precharges it again. The output latch is set only when o1
falls early enough, and at 0.975 ps up0 rose 1.29 ns and up0_in 1.39 ns after the edge. The
trial therefore runs 1.6 ns past the judged edge. The old deck gave the same race, with the same
0.75 ns input pulses, and counted a rise up to a whole period late.

The judged compare comes 2 ns after its lead-in instead of 2.5 ns. In sample 2 the skew ya - yb
at 0.75, 0.875 and 1 ps was 14.129, 15.714 and 16.664 ps with 2.5 ns, 14.130, 15.716 and 16.667 ps
with 2 ns, and 14.361, 16.000 and 16.979 ps with 1.5 ns, so at 2 ns the detector has settled from
that lead-in.

### Against the scan

Both decks ran at keeper code 9 through `signoff sim signoff/rufous_tick.toml pd_offset --corner
typical --samples 5`, which draws samples 1 to 5 with the same seeds for any deck. The scan was a
copy of the old deck with its keeper code moved from 7 to 9. The bisection ran just before commit
4ccb4ef, which changed only two comments of its deck, and the 30-sample run of that commit gives the
same five flips. The scan prints the magnitude only.

| Sample | Scan | Bisection (flip) |
|---|---|---|
| 1 | 1.75 ps | 1.625 ps (+1.625) |
| 2 | 0.75 ps | 0.875 ps (+0.875) |
| 3 | 7.75 ps | 7.875 ps (+7.875) |
| 4 | 2.25 ps | 2.125 ps (+2.125) |
| 5 | 6.25 ps | 6.125 ps (-6.125) |

Every bisection flip lies inside the 0.5 ps step in which the scan saw up0 set, so the two agree
within 0.125 ps. Both ran on the shared machine at a load average of 8 to 10 on 8 cores, one
ngspice process at a time. The scan took 954 s of CPU for the five samples, 191 s a sample, and
the bisection (then still with resets) 305 s, 61 s a sample.

### 30 samples

All 30 samples at typical and keeper code 9 (`signoff sim ... --samples 30`) put the flip at most
9.375 ps from zero, in sample 21 (+9.375 ps), against the specification's 12 ps. The flips run
from -6.625 to +9.375 ps, with a mean of +0.74 ps and a sigma of 4.1 ps (2.36 ps for the
magnitudes that the bench prints). No run was void. Both forms of the deck gave the same 30 flips.

| Deck | Commit | User CPU, 30 samples | CPU a sample | Wall time | Load average |
|---|---|---|---|---|---|
| alterparam and reset | 4ccb4ef | 1773 s | 59 s | 30.5 min | 8 to 10 |
| alter | 4e0277f | 1286 s | 43 s | 21.6 min | 6.5 to 10 |

| Sample | Flip | Sample | Flip | Sample | Flip |
|---|---|---|---|---|---|
| 1 | +1.625 ps | 11 | -0.375 ps | 21 | +9.375 ps |
| 2 | +0.875 ps | 12 | -1.625 ps | 22 | -5.375 ps |
| 3 | +7.875 ps | 13 | -4.625 ps | 23 | -1.875 ps |
| 4 | +2.125 ps | 14 | +3.375 ps | 24 | -1.625 ps |
| 5 | -6.125 ps | 15 | -0.875 ps | 25 | +1.625 ps |
| 6 | -4.375 ps | 16 | +5.375 ps | 26 | +5.375 ps |
| 7 | +2.125 ps | 17 | -6.625 ps | 27 | -1.625 ps |
| 8 | +2.875 ps | 18 | +2.625 ps | 28 | -0.375 ps |
| 9 | +6.125 ps | 19 | -0.125 ps | 29 | +4.625 ps |
| 10 | +2.625 ps | 20 | +3.375 ps | 30 | -4.125 ps |

The 16 ps span leaves 6.6 ps beyond the largest flip. A flip beyond it voids the run, and would
fail the row in any case.

### Keeper code 8

With the calibration reading the compare after its return step, the logic's calibration picks keeper
code 8 at typical (bench pd, typical, schematic, merged tree before CI: steps of 7.5 to 8 ps), so the
deck now runs code 8. The 30 samples above were run at code 9; the CI run of this tree gives the
figure at code 8.
