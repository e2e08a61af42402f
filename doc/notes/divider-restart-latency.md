# First feedback edge after a restart lands about 3 ns late

The divider's restart (see the divider note) holds the count for the reference cycle in which the
programme register's restart is high and starts it again when the restart falls. The retarget run
on the whole analog top shows that the first fb edge of the new count then lands about 3 ns after
the reference edge, against the one output period that a retarget should start within and the
model's divider, which gives its fitted delay (about 0.5 ns) plus up to one output period.

## Run

`make retarget-run` runs benches/loop_retarget.sp at typical on the schematic of every block: the
logic's side held by bench sources, band 5 and code 377 held (the default preset of the transistor
run's deck, which the loop bench replaces with its own fit; here the DCO runs at 1.497 GHz at the
output), N = 16 until a falling edge of ref, then N = 12 and the restart high for one reference cycle.
The run (commit 172bb2f, measured with the script of the commit that adds this note) took 693 s of
ngspice CPU and 11 min 39 s of wall time with the machine's load average near 9.5 on 8 cores.

| Figure | Value |
|---|---|
| release of the hold after the reference edge where the register takes restart = 0 | 1.04 ns |
| release after the falling edge of q1, and before its next rising edge | 0.26 ns, 0.41 ns |
| first fb edge after the release, against the nearest reference edge | +2.96 ns, 4.4 output periods of 668 ps |
| output periods in each of the four fb periods after it | 12, 12, 12, 12 |
| output periods in the fb periods before the programme changed | 16, 16 |
| fb edges between the programme change and the hold | 1 |

The count after the restart is right, and the release falls inside q1's low phase with 0.41 ns to
spare. The one edge between the change and the hold left at 36.93 ns, 0.61 ns after the register
changed N and 0.78 ns before the cells were held, and ended the running N = 16 count after 10
output periods. In this open-loop run the count's phase was arbitrary; in lock a count starts at the
reference edge where the register changes, so the new count is at most 1.4 ns old when the hold
begins and no edge can leave.

## Cause

The latency has three parts, each measured in the run:

- the programme register's clock-to-output time and the divider's own restart flop, which waits for
  the next falling edge of q1 before it releases the cells (release 1.04 ns after the reference edge);
- the wait for the next rising edge of q1, where the count starts (0.41 ns);
- the retiming flop, which takes the last cell's output one q1 period later (two output periods,
  1.34 ns), and the fb driver.

In lock the loop absorbs the last part in the DCO's phase, because the count's start comes a fixed
time before every fb edge. After a restart it does not, and the model's divider, which starts its
count at the rising edge of the restart and fires N output edges and its fitted delay later, has no
term for the first two parts or for the hold.

## Effect

The model's divider has no term for this latency, so the model's retarget rows are read with a
restart that carries none. Hand runs of the model built from the logic of commit 39fd8a6, with the
logic bench's typical parameters and a `first_edge` line at the TARGET write, give these times
from the write (within 20 ps of final, then locked, as the harness prints them):

| Case | Model's divider | First edge 833 ps late | First edge 2.96 ns late |
|---|---|---|---|
| retarget (1.0 to 1.2 GHz, `model/cases/retarget.case`) | 0.604, 0.824 us | 1.134, 1.094 us | 1.874, 1.954 us |
| retarget_drift, +1% and -1% | 0.604 and 0.564 us within 20 ps | | 1.944 and 1.914 us within 20 ps |
| retarget_slow (logic bench, 1.6 to 1.2 GHz, entry 0.22% slow) | | 1.144, 1.414 us | 2.144, 2.404 us |

With the edge that the transistors give, the two rows' own cases settle within 2 us at typical
with 3% to 6% to spare, and the logic bench's retarget_slow misses it. The same retarget_slow run
read 2.04 us on the logic of commit bcabf9b and 1.88 us on that of commit 31c4555. Slow and fast
have not been run with the late edge.

## Fix

Not made. Most of the latency is a whole number of output periods: the waits for q1's falling and
rising edges and the retiming flop's q1 period come to about 3.5 output periods at every N, and the
fixed part (the register and the fb driver, about 0.5 ns) adds less than one. So the first count
after a restart should be about 4 output periods shorter than N. A behavioural model of the 2/3
chain shows that the hold state alone cannot give that: each of the eight held states of the three
TSPC cells puts the first edge a fixed 0 to 7 output periods after the release, the same at every N
below 16, while the count needed grows with N. Two routes are open:

- The logic programs N - 4 with the restart and keeps it until the reference edge after the
  release, then N, which the divider allows from N = 12; below that the hold must end earlier, for
  example with the programme register on the falling edge of ref.
- The model's divider takes the hold and the release latency structurally (first edge at the second
  q1 edge after the release, plus its fitted delay), so the logic bench's retarget cases judge the loop
  against the first edge that the transistors give.
