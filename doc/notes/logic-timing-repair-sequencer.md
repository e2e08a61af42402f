# Sequencer timing at the slow corner

The sequencer's registers change on the falling edge of `ref_in` and have a full reference cycle for
their logic. When the logic was first read against its constraints at slow (1.08 V, 125 C, 5% derate),
183 of the sequencer's endpoints missed setup. Most of the misses ran from the detector sample through
the filter's next integral into the sequencer: the drift arithmetic behind `x_now`, the 48-bit retarget
product into `divide_numerator` and the code sum beside the loop. The sequencer's divider missed on its
own, because its two restoring steps a cycle put two 33-bit carry chains in series, and a few
products of the counter's result and a division by 100 in the loss check missed by a nanosecond or
less.

## Changes

The sequencer now reads only registered values of the loop. `integral_held` is a copy of the loop's
registered integral (the next integral, or the preset on a load request), and `code_held` is the
code of the cycle before. The code sum adds each code a cycle late, which leaves it exact, because it
is read only after the counter's gate has closed.

The start-up frequency of the lock point (`x_now`) is worked out in a pipeline from `integral_held`:
the difference to `reference_code`, two partial products with `reference_slope`, their sum, then the
sum with `reference_x` and its clamp. A band move takes `x_now` five cycles after it starts, which is
the value of the integral as the move began, so `reference_x` is the same as before. A retarget waits
six cycles for the same value and for its product with the new N, then divides. The band-move checks
(`near_top`, `near_bottom`) read `integral_held`, one cycle late, and no bench case moved a move by it.

The products of the counter's result (the move's numerator and denominator, the entry's numerator)
and of the move's slope are registered ahead of the steps that take them, each split so that no
product wider than 16 by 15 bits sits in one cycle. The move's second count waits one more cycle for
its product. The entry's code span is taken when the first fine count starts instead of after the
second. The loss check's 1% of a watch count is a table of N.

`rufous_divide` has a one-bit variant (`ONE_BIT`), used by the sequencer. It works out how many
quotient bits there can be from the lengths of numerator and denominator, loads the numerator bits
above them into the remainder, and steps one bit a cycle, or four bits a cycle below a denominator of
32. It is never done before the two-bit divider would be (16 or 24 cycles), so only a long quotient
takes longer. The retarget's first division (a 26-bit quotient by N) takes four bits a cycle and
keeps its 16 cycles. A random test of 20,000 divisions, zero denominators included, gave the same
quotient as the two-bit divider and never an earlier `done`. The filter keeps the two-bit divider,
because with the nominal slope (14 bits) the one-bit variant would take 17 cycles and move the gain
update by a cycle.

## Results

Timing is read as in the note on the logic's timing constraints: Yosys alone with the typical
Liberty, high-fanout nets buffered, OpenSTA at slow with the derate and ideal clocks.

| Sequencer endpoints (ref_in) | Before | After |
|---|---|---|
| worst setup | -22.43 ns (`divide_numerator`) | -10.96 ns (`code_held`) |
| failing setup endpoints | 183 of 1,942 | 24 of 2,749 |
| worst setup of the sequencer's own logic | -7.88 ns (divider remainder) | 0.24 ns (divider remainder) |
| worst hold | 0.36 ns | 0.25 ns |
| flops in the sequencer | 971 | 1,375 |
| cells, whole logic | 22,465 | 24,372 |

The 24 endpoints left are `integral_held` (-2.14 ns) and `code_held` (-10.96 ns). Their paths are the
loop's own: in the same netlist the loop's registered integral misses by 2.13 ns, and the modulator's
residue by 9.12 ns. They close with the loop's paths, or, if the loop brings out its registered integral, that
can replace `integral_held` with the same timing of every sequencer step.

In the logic bench (29 cases, no failures) 13 of the 26 traces are identical to the cycle, among them
the cold start, calibration, the band gap, reference loss and relock. The others differ from their
first retarget or band move on.

| Case | Before | After |
|---|---|---|
| retarget_drift, lock and settle | 0.764 and 0.534 us, 0.764 and 0.524 us | 0.824 and 0.564 us, 0.824 and 0.594 us |
| retarget_slow, settle and lock | 1.094 and 1.354 us | 1.144 and 1.414 us |
| retarget_entries, lock | 1.354, 1.274, 1.334, 1.244 us | 1.414, 1.324, 1.394, 1.304 us |
| band_move_retarget, lock and settle | 0.764 and 0.984 us | 0.824 and 1.004 us |
| move_write, lock and settle | 1.114 and 0.844 us | 1.224 and 0.944 us |
| retarget_twice, lock | 3.264 us | 3.324 us |
| unequal_drift, lock | 27.104 us | 27.164 us |
| jitter_start, lock after the retarget | 0.794 us | 0.824 us |
| drift_move cases, longest unlocked | 13.15 to 13.23 us | 13.16 to 13.32 us |

## What failed on the way

With one restoring step a cycle and no wait for the two-bit divider's cycles, every trace but the
bias wait differed from the first table entry on (23.1 us), the calibration chose keeper code 7
instead of 8 in cal_success (and 8 instead of 7 in jitter_start), and the retarget's first division
took 26 cycles, so retarget_drift locked in 0.874 us and move_write in 1.404 us. The drift product in
one cycle (21 by 16 bits) missed by 0.58 ns, and the count's distance with its product in one cycle
by 0.77 ns (move) and 0.76 ns (entry).

## Open

The margins left are small before layout: 0.24 ns in the divider's 33-bit step, 0.57 ns from
`nearest_n` into the retarget's denominator, 0.73 ns in the move slope's partial product. The
sequencer has about 400 more flops, clocked every cycle. The figures are not yet read from the flow's
own synthesis.
