# Band move in lock

A band and code drift by 21% to 29% of frequency from -40 to 125 C and over vdd_cml 1.71 to 1.89 V
(dco drift note), and a band tunes over about 33%, so no lock code can keep the whole drift in
reserve from both ends of the code range. The logic therefore lets the integral follow the drift
until it comes near an end of the code range, and then moves the loop to the neighbouring band and
relocks there. `locked` is low for that relock only, and loss of lock is held off while it runs, as
after a `TARGET` write.

## Trigger

In the locked state the sequencer watches the integral's code. A move starts when the integral lies
within `MOVE_MARGIN = 9` codes of code 0 or code 511 and the band has a neighbour on that side. The
margin covers the 4-code slew of the proportional path while saturated, the 4 codes that one
saturated run can add to the integral, and the modulator's carry of one code, so the code in use
never reaches the clamp before the move. Near code 511 the loop moves one band up (integral above
code 502), and near code 0 one band down (integral below code 9).

The move starts as a gate of the counter beside the loop ends. That counter can't be stopped, and
the move needs it, so waiting for it keeps the loop closed and `locked` high for up to 2.6 us more
instead of holding the DCO open while the gate runs out. At 25% in 1 ms the integral moves about
1.2 codes in that time.

A retarget or a loss of lock in the same cycle takes priority. `CTRL.hold_band` (bit 3) turns moves
off, in which case the loop runs into the end of the range and loses lock as before. In band 0 near
code 0 and in band 7 near code 511 there is no neighbour, and the same happens.

## Move

The move counts the new band rather than carrying any code across, because a code in one band says
nothing about the codes of another. Every count is taken on the slow side of the target, so the
output period never falls more than 1% below the target's while the move runs, and a tile that keeps
its clock running through a move never sees it fast:

| Step | State | Gate | What happens |
|---|---|---|---|
| 1 | move (14) | 64 cycles | loop open, lock detector cleared, the new band counted at its base code: code 0 on a move up, code 256 on a move down |
| 2 | move (14) | | first guess from the base: `(64 N - count) x 2^24 / (count x slope)` codes up, with the slope of the code loaded last |
| 3 | move (14) | 64 cycles | count at five eighths of the way from the base to the first guess |
| 4 | move (14) | | second guess, on the line through the two counts |
| 5 | fine (5) | 2 x 512 cycles | counts at the second guess minus 64 and minus 16 codes |
| 6 | entry (6) | | entry code with fraction and its slope, extrapolated on the two fine counts |
| 7 | load (7) | | band, code and slope loaded with a divider restart |
| 8 | phase (8) | | phase acquisition in the acquisition gear, with the usual evidence rules |
| 9 | locked (11) | | `locked` rises with the loop's own lock, tracking 32 cycles later |

A band below is counted at code 256 because its lock point lies above that. The loop moves down when
the integral is within 9 codes of code 0, and with adjacent bands overlapping by at least a fifth of
a band (the specification's row), the same frequency lies above code 400 in the band below. A band
above is counted at code 0, well under its lock point.

The first guess uses the old band's slope near its end, which is not the new band's: from code 0 of
band 6 the fraction a code is about 0.067%, against 0.047% at the top of band 5, so a guess from code
0 alone overshot the lock point by 47 codes in drift_move_n16, and fine counts 16 codes under it still
ran the output 1.9% fast. The count at five eighths of the way gives the new band's own secant, and a
DCO's fraction a code falls with the code (the band's curve is concave), so the second guess lands a
little short of the lock point (7 and 2 codes short in drift_move_n16, 6 in drift_move_n8). The two
fine counts 64 and 16 codes under it then stay slow, and the entry is extrapolated on them. The
mid-code count is taken afresh rather than kept from start-up, because it gives the new band's
frequency at today's drift directly. No keeper calibration runs after a move.

After a move no other move starts until the integral has left the margin. A move whose entry falls
outside the new band's codes tries the band on that side once, as start-up does, and that may be the
band it came from, so without the hold the loop could trade between two bands. That retry runs the
start-up search of code bits, whose trial counts can be fast, and it was not seen in any case. A
move whose search finds no lock code parks in the gap state like any other search.

The sequencer drives `load_gain`, the slope of the code it loads (fraction of frequency a code,
2^-24, the units of the table's slope), on every load. After a move it is the slope that the two
fine counts measured in the new band.

Before these counts were moved to the slow side, the mid-code count ran the output 5% to 9% fast for
0.7 us on a move up, and the fine counts at the guess plus 32 codes about 2% fast for 5.1 us. The
logic bench's harness now records the shortest output period from the start of each move to the
locked state again, over the target's period, and each drift_move case expects at least 0.99.

## Retarget after a move

A move carries the drift with it. As the move starts, the sequencer takes the start-up frequency
of the lock point, `x`, from the code and slope it measured drift from until then (sequencer note,
retarget), which adds the drift left behind in the old band through that band's slope. Once the
move's fine counts have found the code in the new band, later drift is measured from that code,
with the slope the fine counts measured scaled by `x` to a start-up frequency a code. No code of one
band is ever used in another's. A retarget after a move therefore carries like any other and lands
within the slew, and the new N is counted only where the carried code falls outside the band of the
entry nearest the target.

A `TARGET` write during a move ends the move at once, whatever count is running, and the retarget
carries the `x` taken as the move began. The move_write case writes N = 12 during the fine counts
of the move of band_move_retarget: the loop locks in band 5 1.09 us after the write and settles
within 20 ps at 0.99 us. Before, the write waited for the move and its relock, and on a scratch copy
without the carry the case ended unlocked in band 4, 160 codes off, 13 us after the write.

## Registers

| Register | Bit | Meaning |
|---|---|---|
| CTRL | 3 | hold the band: no move in lock |
| STATUS | 12 | a band move has happened since reset |
| STATUS | 11 to 8 | state, 14 while a move counts |

## Lock detector cleared at the move

The first version opened the loop for the move without clearing the loop's lock detector. Loss of
lock is held off through the move, so the detector stayed set through the counts, and phase
acquisition passed on to the locked state in its first cycle, with 2.7 ns of phase error. `locked`
itself stayed low, because the load clears the detector one cycle later, but the pull-in then ran
in the locked state, with loss of lock armed and without the evidence rules of phase acquisition.
The move now clears the detector when it starts, as a `TARGET` write does.

## Model cases

The model's DCO scales every band and code by one drift fraction, which matches the dco bench's
figures (about the same fraction at the lock points of N = 8 and N = 16), so the cases need no new
term. Each case starts up at one end of a 25% drift and ramps to the other end in 1 ms, which is
far faster than any change of die temperature. The logic bench reads the trace from the start of the
ramp: the number of moves, the largest phase error while `locked` is high (a cycle slip would show a
whole output period, 625 ps at N = 16), and the longest stretch with `locked` low.

| Case | Start-up drift, ramp | N | Bands | Limits |
|---|---|---|---|---|
| drift_move_n16 | +12.5%, to -12.5% in 1 ms | 16 | 5, 6, 7 | 2 moves, no loss, no fallback, error in lock below 100 ps, unlocked below 20 us, at most 2 cycles in the locked state with `locked` low |
| drift_move_n8 | +12.5%, to -12.5% in 1 ms | 8 | 1, 2 | 1 move, the rest as above |
| drift_move_down | -12.5%, to +12.5% in 1 ms | 16 | 7, 6 | 1 move, the rest as above |

The last limit catches a relock that runs in the locked state instead of in phase acquisition (one
cycle is normal, where a loss or a retarget is seen). Each case also expects `locked` at the end,
the final band, `STATUS.move_seen`, and no code at 0 or 511 in lock.

## Results

From `PYTHONPATH=. python3 benches/logic.py` (the logic bench as `signoff sim` runs it) on the commit
that moved the counts to the slow side, with the block parameters that the model bench fitted at
typical on the schematic (model figures). The move-start times and the second guesses were read from
the bench's traces.

| Case | Moves (bands) | Move starts | Second guess against the lock code | Shortest output period over the target's | `locked` low, longest | Worst error in lock |
|---|---|---|---|---|---|---|
| drift_move_n16 | 5 to 6, 6 to 7 | 579.4 us, 1244.3 us | 160 against 167, 109 against 111 | 0.9966 | 13.21 us | 18.6 ps |
| drift_move_n8 | 1 to 2 | 624.3 us | 160 against 166 | 0.9979 | 13.15 us | 21.8 ps |
| drift_move_down | 7 to 6 | 484.4 us | 370 against about 362 | 0.9969 | 13.26 us | 29.4 ps |

Every move holds the loop open for about 12.8 us (the base count, the count at five eighths, the two
fine gates and the divisions), 0.9 us more than with the single mid-code count, and phase
acquisition then takes 0.4 to 0.5 us. On the move down the second guess came out above the lock
point, because the secant from code 256 overstates the slope there, but the fine counts 16 and 64
codes under it still lay below. Through the ramp the tracking gear lags the drift by about 19 ps,
which is most of the worst error in lock. No case saw a loss of lock, a fallback, a code at 0 or 511
in lock or a code jump. The same cases with the counts at mid code and at the guess plus 32 codes,
on a scratch copy, gave a shortest period of 0.918, 0.946 and 0.988 of the target's.

The three cases take 3.5 to 6.1 s of one core each. The whole bench, with 28 cases, took 81 to 85 s
of CPU in the runs of this work, inside its 2 core-minutes.

Two scratch runs, outside the repository, show that the cases catch what they cover:

| Change | What failed |
|---|---|
| `CTRL.hold_band` written before start-up, so no move | each case: a loss of lock at the code end, `locked` high at code 0 or 511 for 182 to 210 cycles, 101 to 114 ps of error in lock, `locked` low for 21.2 to 23.7 us |
| no clear of the lock detector at the move | every expect met, and the trace check failed with 194 to 278 cycles in the locked state with `locked` low |

## Slow and fast fits

The same ramps were run outside the bench on the parameters that the model bench fitted at slow and
at fast in its runs on commit 97b4fce (the logic of a7d26e3), with the reference and DCO jitter set
to 0 as in the typical file. The slow fit is hot and at low supply and the fast fit cold and at high
supply, so each ramps between its own fit and 25% away from it, and at slow also over its measured
29%.

| Fit | N | Drift at start-up, at the end | Moves (bands) | `locked` low | Worst error in lock | Result |
|---|---|---|---|---|---|---|
| slow | 16 | +25%, 0 | 6 to 7 | 12.67 us | 21.5 ps | pass |
| slow | 16 | +29%, 0 | 6 to 7 | 12.58 us | 24.6 ps | pass |
| slow | 16 | 0, +29% | 7 to 6 | 14.20 us | 21.0 ps | pass |
| slow | 8 | +25%, 0 | 2 to 3 | 12.95 us | 21.3 ps | pass |
| slow | 8 | 0, +25% | 4 to 3 | 13.24 us | 17.9 ps | pass |
| fast | 16 | 0, -25% | 3 to 4, 4 to 5 | 90.78 us | 41.5 ps | two fallbacks after the second move |
| fast | 16 | -25%, 0 | 5 to 4 | 14.33 us | 27.2 ps | pass |
| fast | 8 | 0, -25% | 0 to 1 | 15.37 us | 41.2 ps | pass |
| fast | 8 | -25%, 0 | 1 to 0 | 12.85 us | 29.3 ps | pass |

With the fitted jitter left in (1.2 ps a DCO period at slow), every move relocked with no fallback,
in 13.8 to 18.4 us, with 47 to 75 ps of worst error in lock. Six of those eight runs fell back once
from calibration at start-up, before the ramp, which the move does not touch, and one ended on a
33.8 ps sample against the 20 ps that its scratch case asked for. On the typical file with the
jitter of the jitter_start case, the three bench cases pass with 38.7 to 42.5 ps of worst error in
lock.

## Drift rate

The relock needs the loop's own lock detector while the integral is still learning the ramp. In the
acquisition gear a ramp of 0.0046 codes a cycle (25% in 1 ms at 0.054% a code) needs a mean detector
value of about 0.56 LSB, so the phase sits near the first threshold. The first lock detector asked
for 28 of 32 samples at magnitude 0, which that steady lag seldom gives: at typical, 25% in 0.7 ms
still relocked (`locked` low for 18.74 us at worst), 25% in 0.6 ms fell back to frequency
acquisition 12 times until the ramp ended, and on the fast fit N = 16 ramped from 0 to -25% in 1 ms
fell back twice after its second move (logic of commit a7d26e3).

The lock criterion of the lock note accepts a steady lag of up to 2 LSB, so that limit is gone at
typical. From the ramp's start at 250 us, 25% in 0.6, 0.4 and 0.3 ms each gave two moves with no
loss or fallback, `locked` low for 13.2 to 13.3 us a move and 25.0, 35.7 and 39.8 ps of worst error
in lock (hand runs of the bench's model on the logic of commit bcabf9b). At 25% in 0.2 ms the loop
held lock at a code end for 2 cycles before a move. The drift_move_rate case keeps the 0.3 ms ramp
in the bench, and it fell back 9 times on the logic of commit 31c4555. The slow and fast fits above
were not run again.
