# Sequencer, band table, calibration and registers

`rtl/rufous_tick_logic.sv` is the whole logic. It holds the loop (`rufous_logic`, described in the
loop note), the start-up sequencer with its band table (`rufous_sequencer`), the frequency counter
(`rufous_frequency_counter`), a small iterative divider (`rufous_divide`) and the register block
(`rufous_registers`). Every flop changes on the falling edge of `ref_in`, except the counter's own
flops and the divider restart, which leaves on a rising edge together with the band and code.

The sequencer drives the loop through a few hooks: it can load band, code, N and keeper at any
falling edge (`load_request`), open the loop with the integral held (`open_loop`), add a code step
for one cycle (`code_step`), and clear the lock detector or hold off its loss of lock. The d_cosim
wrapper ties all of these off, so the transistor loop runs exactly as before.

## Start-up

| State | Number | What happens |
|---|---|---|
| reset | 0 | loop open, loss of lock held off |
| bias | 1 | 32 cycles for the bias to settle |
| band | 2 | binary search of the band bits at mid code |
| neighbour | 3 | the band found and its two neighbours at mid code, keeping the nearest |
| code | 4 | binary search of code bits 8 to 4 |
| fine | 5 | two long counts, 16 codes below and 32 above the code found |
| entry | 6 | entry code with fraction, and its slope |
| load | 7 | load an entry and restart the divider |
| phase | 8 | phase acquisition in the acquisition gear |
| calibrate | 9 | keeper calibration, loop in lock |
| relock | 10 | relock in the tracking gear |
| locked | 11 | `locked` follows the lock detector |
| retarget | 12 | carry the drift to the new entry |

States 2 to 6 run once for every N from 8 to 16, which fills the table. The sequencer then loads the
entry of `TARGET` (16 after reset), locks, calibrates, and relocks in tracking. The loop's lock
detector is the internal lock: it gates the step from phase acquisition to calibration and from relock
to the locked state, and the `locked` port stays low, with loss of lock held off, until the loop has
relocked in the tracking gear after calibration. In the typical model run `locked` rises at 190 us
(cold_start case).

## Frequency counter

The counter counts rising edges of the output clock (the DCO divided by 2, 0.8 to 1.6 GHz, the clock
that feeds the feedback divider) over a gate of whole reference cycles. The gate opens and closes on
falling edges of `ref_in` and reaches the counted clock through two flops, so both ends of the gate
see the same delay and the count is exact to one edge. The result is read four reference cycles
after the gate closes.

At the target the count is `N x gate`. The band and code bits use 64-cycle gates (512 counts at
N = 8, 0.2% a count, which is finer than a band or a code bit needs). The two counts that set the
entry use 512-cycle gates, 4,096 counts at N = 8 and 8,192 at N = 16, so one count is 0.024% at
worst. The entry is interpolated between those two counts, which puts it within about half a count,
well inside the 0.05% that the phase loop may be handed. The output clock is counted rather than the
feedback, because fb gives only one edge a reference cycle and would need 2,000 cycles for the same
resolution. The counter needs the output clock as a new input of the logic (`count_clk`).

In the typical model run every entry lands within 0.02% of the lock point of the parameter table
(N = 8 to 16, largest at N = 16 with -0.020%).

## Band search and table

The band bits are searched at code 256 for the highest band whose count is not above the target.
That band and its two neighbours are then counted at code 256 and the one nearest the target is kept,
so a target that lies above one band's mid code but nearer the next band's goes to the next band
(band_gap case). The code bits 8 to 4 follow with the same rule, and the two long counts at
`code - 16` and `code + 32` (clamped to the code range) give the entry:

    entry = low x 64 + (N x 512 - count_low) x (high - low) x 64 / (count_high - count_low)    (Q9.6)
    slope = (count_high - count_low) x 2^24 / ((high - low) x N x 512)                         (fraction a code, 2^-24)

Each entry keeps band, code with six fractional bits, and slope. The table is filled at start-up and
never written again.

## Retarget

A write to `TARGET` clears `locked` and holds off loss of lock until the next lock. The drift since
start-up is taken as a fraction of frequency, against the current N's start-up entry, and converted
back to codes with the new entry's slope:

    code_new = entry_new + (integral - entry_current) x slope_current / slope_new

The new band, code and N are loaded on a falling edge, and the divider restarts on the next rising
edge, when the bank takes them, so the first fb edge lands within about one output period of the
reference edge. The loop runs in the acquisition gear and moves to tracking 32 cycles after lock.
Because the drift is taken against the start-up entry, a second retarget never applies it twice
(retarget_drift case: 1.0, 1.2 and 1.0 GHz after 1% of drift, locked 0.79 and 0.61 us after the
two writes, and within 20 ps from 0.25 and 0.29 us).

Phase acquisition returns to frequency acquisition only on evidence that pull-in has failed:

- a saturated run of one sign over 224 cycles, longer than an entry within the slew gives with the
  first edge one output period away, or
- the counter beside the loop (256-cycle gates) showing an entry error over 10 codes. The entry error
  is the counted frequency error in codes, less the code's own move from the loaded entry over the
  gate, so the slew and the integral do not count as error.

Neither is a count of cycles since the write. A retarget whose entry lands 4 codes off with the first
edge 833 ps late settles near cycle 180 and is kept (retarget_slow case), while one that lands 15
codes off is sent back after the first gate and relocks after a search of its own N (unequal_drift
case, locked 28 us after the write). Frequency acquisition after a fallback or a loss of lock loads
the code it finds but leaves the table as it was, so later retargets still take their drift against
the start-up entries.

## Lock and loss of lock

`locked` rises when the lock detector has seen magnitude 0 in 28 of the last 32 cycles. In the locked
state, lock is lost after 64 saturated cycles of one sign, or when a 256-cycle count beside the loop
differs from `N x 256` by more than 1%. A large step of the DCO makes the phase slip whole cycles, and
the sign of the saturated samples then changes every few cycles, so the count is what catches it
(loss_relock case, a 2% step). After a loss the sequencer searches band and code for the current N,
loads the result and goes through phase acquisition again.

## Keeper calibration

Calibration runs in lock with the loop's own gains. For a keeper code under test, the loop is opened
and the code is stepped for exactly one reference cycle, which moves fb by `k x slope x 10 ns`, and
stepped back one cycle later. The detector's magnitude for the displaced edge is read, and the loop is
closed again for 12 cycles. Sixteen trials alternate the sign, and their step sizes are spread so
that they average exactly 16 ps (two LSB), using the slope that the counter measured for this N:

    k_total = 16 x 16 ps x 2^24 / (10 ns x slope)       k of trial i = k_total / 16, plus 1 for the first (k_total mod 16)

A keeper code whose second level is below 16 ps reads magnitude 2 or more in most trials. A binary
search finds the lowest code that reads it in at most half the trials, which puts the second level at
16 ps and the LSB at 8 ps. When every code reads it in most trials (gain too high everywhere), or code 0
never reads it at all (gain too low everywhere), `cal_failed` is set and the keeper code goes back to
its default (6, or the last `KEEPER` write). With thresholds of 20, 40 and 60 ps at every code it fails
and the loop still locks on code 6 (cal_failure case).

Note that the search assumes thresholds that rise with the code. The rebuilt detector's fall with the
code, so calibration fails on the fitted typical thresholds, where it should pick code 8 (cal_success
and jitter_start cases). The note on keeper calibration against the rebuilt detector gives the cause and
the fix, which is not made yet.

## Registers

The port is synchronous to `ref_in`: address, data and `reg_write` are sampled on the falling edge,
and `reg_rdata` follows the address. A write to a reserved address or a read-only register, or with
a value out of range, is refused: nothing changes and `STATUS.refused` is set, until a write of 1 to
that bit clears it.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0 | CTRL | read, write | bit 0 hold the acquisition gear, bit 1 force tracking, bit 2 skip calibration; other bits must be 0 |
| 1 | TARGET | read, write | N, 8 to 16; a write retargets (reset value 16) |
| 2 | STATUS | read, write 1 to clear bit 3 | bit 0 locked, 1 tracking, 2 cal_failed, 3 refused, 4 table valid, 5 loss of lock seen, bits 11 to 8 state |
| 3 | BAND | read | band (bits 11 to 9) and code (bits 8 to 0) |
| 4 | GEAR | read | bit 0 tracking |
| 5 | KEEPER | read, write | keeper code, 0 to 15; a write sets it and makes it the default |
| 6 | LOCK | read | bit 0 locked, bit 1 the loop's own lock |
| 7 | DCC | read, write | edge-buffer code, 0 to 63 (reset value 32) |
| 8 to 16 | TABLE[N] | read | band (bits 14 to 12) and entry code in Q9.3 (bits 11 to 0) |
| 17 to 31 | reserved | | |

## Reset

`rst_n` resets every flop of the sequencer, counter, divider and registers asynchronously, and the
loop shows its presets, which the sequencer holds at band 0, code 256, N = 16 and keeper code 6. The
Icarus reset test (`tests/logic/tb_reset.sv`) asserts reset from an unknown level before the first
clock edge, then checks every output and every register through the read port for unknown bits in
reset, for 300 cycles after release, and in a second reset.

## Bench

`benches/logic.py` (bench `logic`, no corners) builds the model, runs each case in
`tests/cases/logic/` around the block models with its parameter file, runs the loop filter's
Verilator test and the Icarus reset test, and prints one line a case, then `failures` and `cases`.
From `signoff sim signoff/rufous_tick.toml logic --corner typical` on the RTL of this note, with the
block parameters that the model bench fitted at typical on the schematic:

| Case | Parameters | What is checked | Result |
|---|---|---|---|
| cold_start | typical | lock at 1.6 GHz in band 6, table valid, tracking, within 20 ps, no fallback, no assertion | pass, first lock at 190.3 us |
| retarget_drift | typical | 1.0, 1.2, 1.0 GHz after 1% of drift: each locked and settled within 2 us of its write, no fallback | pass, locked 0.59 us after each write |
| unequal_drift | typical | band 3 drifted 1%, band 4 0.2%: fallback, then lock in band 4 | pass, locked 28.4 us after the write |
| retarget_slow | typical | entry 4 codes off, first edge 833 ps late: settled after 1.5 to 2.1 us with no fallback | pass, settled at 1.82 us |
| cal_success | typical | cal_failed low, keeper code 7 to 9, locked | fail, cal_failed and code 6 |
| cal_failure | pd_low_gain | cal_failed, keeper code 6, locked within 20 ps | pass |
| locked_low_in_cal | typical | internal lock during calibration with `locked` low throughout, then locked | pass |
| band_gap | band_gap | 2400 MHz between the mid codes of bands 3 and 4 goes to band 4 below code 200 | pass |
| code_ends | typical | drift to code 511 and later to code 0: both reached, lock lost and found in another band, no jump | pass |
| loss_relock | typical | 2% step: locked low within 7 us, loss seen, relocked | pass |
| bad_writes | typical | six refused writes, each setting refused and changing nothing, lock kept | pass |
| jitter_start | jitter | cold start, calibration (code 7 to 9) and a 1.6 to 1.2 GHz retarget with 1 ps of reference and 0.3 ps of DCO period jitter | fail, cal_failed and code 6 |
| loop_filter_unit | | the loop filter's Verilator test (loop note) | pass, 12 tests |
| reset_icarus | | no unknown output in reset, after release and in a second reset | pass, 9,696 checks |

The bench takes about 19 s of one core from a clean build, with its builds. The OpenROAD flow has not been run on this
logic, so its timing is not known yet. The widest paths are the sequencer's products in one step
(16 by 16 bits for the retarget) and the divider's two subtractions a cycle.
