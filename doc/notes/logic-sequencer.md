# Sequencer, band table, calibration and registers

`rtl/rufous_tick_logic.sv` is the whole logic. It holds the loop (`rufous_logic`, described in the
loop note), the start-up sequencer with its band table (`rufous_sequencer`), the frequency counter
(`rufous_frequency_counter`), the reference watchdog (`rufous_reference_watchdog`), a small
iterative divider (`rufous_divide`) and the register block (`rufous_registers`). Every flop changes
on the falling edge of `ref_in`, except the counter's and the watchdog's flops, which run on the
output clock (`count_clk`) or ripple from it.

The divider restart (`divider_restart`) changes on the same falling edge as the programme bits
`p` and `n16`. The analog top takes all of them in one register of kit flops on the next rising edge
of `ref_in`, together with band and code in the bank beside the DAC, so the divider restarts with the
new N and never counts with a half-changed programme.

The sequencer drives the loop through a few hooks: it can load band, code, N and keeper at any
falling edge (`load_request`), open the loop with the integral held (`open_loop`), add a code step
for one cycle (`code_step`), and clear the lock detector or hold off its loss of lock. With each load
it also gives the slope of the code it loads (`load_gain`, fraction of frequency a code in 2^-24),
which the loop does not use yet. The d_cosim wrapper ties all of these off, so the transistor loop
runs exactly as before.

## Start-up

| State | Number | What happens |
|---|---|---|
| reset | 0 | loop open, loss of lock held off |
| bias | 1 | 360 cycles, eight time constants of the DCO's static line |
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
| retarget | 12 | carry the drift to the table entry nearest the target, or count it directly |
| gap | 13 | no lock code for this N: loop open, `no_lock_code` set, wait for the next target |
| move | 14 | in lock near an end of the code range: count the neighbouring band on the slow side of the target, then fine and entry as in a search |

States 2 to 6 run once for every N from 8 to 16, which fills the table. The sequencer then loads the
entry of `TARGET` (16 after reset), locks, calibrates, and relocks in tracking. The loop's lock
detector is the internal lock: it gates the step from phase acquisition to calibration and from relock
to the locked state, and the `locked` port stays low, with loss of lock held off, until the loop has
relocked in the tracking gear after calibration. In the typical model run `locked` rises at 190 us
(cold_start case).

The bias cell has no enable, so the DCO's static line (10 kOhm and 33 pF behind the static diode,
a time constant of 0.45 us in the bias start-up run) may still be charging when reset is released soon after power-up. The static tails carry
two thirds of the DCO's current, so a band count on an unsettled line reads the DCO slow and can keep
a wrong band. The bias wait therefore lasts eight time constants, 360 reference cycles (3.6 us,
`STATIC_LINE_TAU_NS` and `BIAS_TIME_CONSTANTS` in the sequencer), where it was 32 cycles, about one
time constant. The wait first took eight of the filter's own 0.33 us (264 cycles), which added
2.32 us to the cold start (first lock at 189.96 us against 187.63 us in the cold_start case, model,
typical); the measured time constant adds 0.96 us more. The bias_wait case checks that the first band count starts after
the wait, and it failed with the old wait on a scratch copy. The model has no bias settling, so no
case shows a wrong band from a short wait.

## Frequency counter

The counter counts rising edges of the output clock (the DCO divided by 2, 0.8 to 1.6 GHz, the clock
that feeds the feedback divider) over a gate of whole reference cycles. The gate opens and closes on
falling edges of `ref_in` and reaches the counted clock through two flops, so both ends of the gate
see the same delay and the count is exact to one edge. Only the first stage, a toggle enabled by the
synchronised gate, runs on `count_clk`. Each of the other 15 bits toggles on the falling edge of the
bit below, so no carry has to settle within an output period. A synchronous 16-bit incrementer
would have to close in 0.6 ns at 1.65 GHz, where a kit flop's clock-to-output time alone is 0.19 to
0.29 ns. The ripple has settled long before the result is read, four reference cycles after the
gate closes, and the counter is then held clear until the next gate opens. The release of that clear
comes with the gate, two output clock edges before the first stage can toggle.

Seven flop bits run on `count_clk` directly: the counter's gate synchroniser and first stage, and
the watchdog's synchroniser, edge flop and first stage. The logic bench counts them in a Yosys
netlist of the RTL (count_clk_domain case, at most 8), which the synchronous counter failed with 24.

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

Each entry keeps band, code with six fractional bits, slope and whether the N has a lock code. The
table is filled at start-up and never written again.

An entry that lands within 2 codes of either end of the code range, or beyond it, is no lock code.
The search then tries the band on the side of the target once, in case the neighbour rule kept a band
that ends short of it. If that band has no lock code either, the target lies in a true gap between
bands. At start-up the entry is marked, and a target without a lock code (at start-up, after a
retarget or after a fallback search) sends the sequencer to the gap state: the loop stays open,
`locked` stays low, and `STATUS.no_lock_code` is set until a target with a lock code is loaded. The
true_gap case moves band 3 up by 18%, so 2000 MHz (N = 10) lies between bands 2 and 3; a retarget
there parks with no fallback, and the next retarget (to N = 16) counts its entry directly and locks
6.5 us after its write. Before this state the same case fell back twice in 50 us and never set a
status bit.

## Retarget

A write to `TARGET` clears `locked` and holds off loss of lock until the next lock. The retarget
latches the target as it begins and clears the pending flag there, so a second write that arrives
while the first is still worked out (or counted) runs again once the first has loaded, instead of
mixing two targets (retarget_twice case: N = 12, then N = 16 3 us into the count of N = 12's entry,
locked at N = 16 in band 6 3.26 us after the second write with no fallback; the logic before the
latch locked 24.9 us after it).

The sequencer keeps the drift since start-up as the start-up frequency of the present lock point,
`x`, in units of 200 MHz of DCO (so `x = N` at an entry's own code) with 24 fractional bits. It is
measured from a reference code and slope:

    x = reference_x + reference_slope x (integral - reference_code)

At an entry's load the reference is that entry (`reference_x = N'`, its code, and `N' x slope`, the
start-up frequency a code). A retarget from N to N_new scales `x` to the new target and looks for the
entry nearest it:

    x_new = N_new x x / N          N' = the N nearest x_new          code = entry(N') + (x_new - N') / (N' x slope(N'))

Without drift `N' = N_new`, and this is the old carry: the drift as a fraction of frequency,
converted to codes with the new entry's slope. With a drift larger than half a step of N, the
target's start-up frequency lies nearer another entry, which is then used, in its own band and
through its own slope, so a drift is never carried in one band's codes into another's. The new N is
counted directly (a 512-cycle gate at the entry, 5.15 us or more) only where the carried code falls
within 2 codes of either end of the entry's band, where the target has no lock code at start-up, or
where there is no reference (after the gap state, or after a search that ended in another band than
the N's own entry). A count that lands outside the band goes on to a search.

The retarget takes two divisions (N_new x x / N at 2^-20, and the offset over the slope), 39
reference cycles from the write to the load, 20 more than the single division of the old carry.
The retarget_drift case locks 0.76 us after each write (0.56 us before) and settles within 20 ps
after 0.49 and 0.53 us. While it works out the entry the loop stays closed at the old N, and its
lock detector is held clear, because phase acquisition would otherwise take a full window of the old
N's lock for the new N's and pass straight to the locked state.

The new band, code, N and the restart are loaded on a falling edge, and the analog top's registers
take them on the next rising edge. The divider holds its count for that reference cycle and starts
again when the restart falls (see the divider note). On transistors its first fb edge then lands
about 3 ns after the following reference edge. The model's divider starts its count on the capturing
edge instead and puts that edge its fitted delay (about 0.5 ns) plus up to one output period after
it (see the note on the first feedback edge after a restart). The loop runs in the acquisition gear
and moves to tracking 32 cycles after lock.

A band move keeps `x` across the move (band move note), so a retarget after a move carries like any
other. The band_move_retarget case drifts the DCO by -14%, which moves N = 16 from band 6 to band 7
in lock; TARGET = 12 then finds the target's start-up frequency near 13.95, loads N = 14's entry in
band 5 with the rest carried, and locks 0.76 us after the write, settled within 20 ps at 0.55 us,
with the loaded code 0.45 codes from the settled integral. Counting the new N directly after a move,
as the logic did before, locked 27.36 us after the write after a search. Because the drift is always
taken against the start-up table, a second retarget never applies it twice (retarget_drift case:
1.0, 1.2 and 1.0 GHz after 1% of drift).

Phase acquisition, calibration and relock return to frequency acquisition only on evidence that
pull-in has failed:

- a saturated run of one sign over 224 cycles, longer than an entry within the slew gives with the
  first edge one output period away, or
- the counter beside the loop (256-cycle gates) showing an entry error over 10 codes. The entry error
  is the counted frequency error in codes (through the slope of the code last loaded), less the
  code's own move from the loaded entry over the gate, so the slew and the integral do not count as error. Calibration steps the code, which voids
  that figure, so in calibration the count itself must lie within 1% of `N x 256`, as in lock.

Neither is a count of cycles since the write. A retarget whose entry lands 4 codes off with the first
edge 833 ps late settles near cycle 100 and is kept (retarget_slow case), while one that lands 15
codes off is sent back after the first gate and relocks after a search of its own N (unequal_drift
case, locked 27 us after the write). Frequency acquisition after a fallback or a loss of lock loads
the code it finds but leaves the table as it was, so later retargets still take their drift against
the start-up entries.

## Lock, loss of lock and the reference watchdog

The loop's lock detector looks at the last 32 detector samples. It declares lock when that window
holds at most 16 saturated samples, when the saturated samples of one sign outnumber those of the
other by at most 8, and when the detector values (in half LSB, +-1 to +-7) add up to at most 128
either way, a mean of 2 LSB. `locked` follows it in the locked state. In the locked state, lock is
lost after 64 saturated cycles of one sign, or when a 256-cycle count beside the loop differs from
`N x 256` by more than 1%. A large step of the DCO makes the phase slip whole cycles, and the sign of
the saturated samples then changes every few cycles, so the count is what catches it (loss_relock
case, a 2% step). After a loss the sequencer searches band and code for the current N, loads the
result and goes through phase acquisition again.

Drift alone no longer runs the loop into an end of the code range. When the integral comes within
9 codes of either end in lock, the sequencer moves the loop to the neighbouring band and relocks
there, with `locked` low and loss of lock held off for that relock (band move note).

Every flop above runs on `ref_in`, so a stopped reference would freeze `locked` high while the DCO
free-runs. The watchdog runs on the output clock instead. A toggle of `ref_in` crosses into the
`count_clk` domain through three flops and clears a ripple counter of output edges. After 128 edges
without a toggle (38 ns at the fastest output clock of 3.4 GHz, 0.36 us at the slowest of 0.35 GHz,
where a running reference toggles every 10 ns) it sets `lost`, which sets a flag in the reference
domain at once and so clears `locked` with no reference edge. Once the reference is back, the
sequencer sees the flag, clears it, sets `STATUS.reference_lost` and searches band and code for the
current N, as after a loss of lock (a table fill that was running starts again). In the
reference_stop case `locked` falls within 0.5 us of the stop and the loop relocks within 40 us of the
restart.

## Keeper calibration

Calibration runs in lock with the loop's own gains. For a keeper code under test, the loop is opened
and the code is stepped for exactly one reference cycle, which moves fb by `k x slope x 10 ns`, and
stepped back one cycle later. The detector's magnitude for the displaced edge is read, and the loop is
closed again for 12 cycles. Sixteen trials alternate the sign, and their step sizes are spread so
that they average exactly 16 ps (two LSB), using the slope that the counter measured for this N:

    k_total = 16 x 16 ps x 2^24 / (10 ns x slope)       k of trial i = k_total / 16, plus 1 for the first (k_total mod 16)

A keeper code whose second level is below 16 ps reads magnitude 2 or more in most trials. The
detector's gain rises with the code, so a binary search over `15 - code` finds the highest code that
reads it in at most half the trials, which puts the second level at 16 ps and the LSB at 8 ps (see
the note on keeper calibration against the rebuilt detector). When every code reads it in most trials
(gain too high everywhere), or code 15 never reads it at all (gain too low everywhere), `cal_failed`
is set and the keeper code goes back to its default (6, or the last `KEEPER` write). With thresholds
of 20, 40 and 60 ps at every code it fails and the loop still locks on code 6 (cal_failure case).

A trial is only worth reading if the loop was in lock when its step was made. A trial whose loop
was saturated in the last 8 of its 12 settling cycles has lost lock: it is not read, it is repeated
after another 12 cycles, and it counts as a failed trial. After 4 failed trials `cal_failed` is set,
the keeper code goes back to its default, and the sequencer searches band and code for the current
N, locks again and relocks in tracking without calibrating again. The counter and saturated-run rules
above also hold throughout calibration and relock, and a fallback there calibrates again after the
new lock, unless calibration has already ended. Before these rules, a 2% DCO step at 180 us (in
calibration) left the loop saturated in relock for 200 us and reported success on keeper code 7; the
cal_dco_step case now sees `cal_failed` with code 6, one fallback and lock again at 201.5 us.

## Registers

The port is synchronous to `ref_in`: address, data and `reg_write` are sampled on the falling edge,
and `reg_rdata` follows the address. A write to a reserved address or a read-only register, or with
a value out of range, is refused: nothing changes and `STATUS.refused` is set, until a write of 1 to
that bit clears it.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0 | CTRL | read, write | bit 0 hold the acquisition gear, bit 1 force tracking, bit 2 skip calibration, bit 3 hold the band (no band move in lock); other bits must be 0 |
| 1 | TARGET | read, write | N, 8 to 16; a write retargets (reset value 16) |
| 2 | STATUS | read, write 1 to clear bit 3 | bit 0 locked, 1 tracking, 2 cal_failed, 3 refused, 4 table valid, 5 loss of lock seen, 6 reference lost seen, 7 no lock code for the target, bits 11 to 8 state, 12 band move seen |
| 3 | BAND | read | band (bits 11 to 9) and code (bits 8 to 0) |
| 4 | GEAR | read | bit 0 tracking |
| 5 | KEEPER | read, write | keeper code, 0 to 15; a write sets it and makes it the default |
| 6 | LOCK | read | bit 0 locked, bit 1 the loop's own lock |
| 7 | DCC | read, write | edge-buffer code, 0 to 63 (reset value 32) |
| 8 to 16 | TABLE[N] | read | band (bits 14 to 12) and entry code in Q9.3 (bits 11 to 0) |
| 17 to 31 | reserved | | |

## Reset

`rst_n` resets every flop of the sequencer, divider and registers asynchronously, and the loop shows
its presets, which the sequencer holds at band 0, code 256, N = 16 and keeper code 6. The counter's
ripple stages are held clear in reset, and the watchdog's flag is cleared on each reference edge in
reset, because the sequencer holds its acknowledge high there (a kit flop has no asynchronous set
and reset together). The Icarus reset test (`tests/logic/tb_reset.sv`) asserts reset from an
unknown level before the first clock edge, then checks every output and every register through the
read port for unknown bits in reset, for 300 cycles after release, and in a second reset.

## Bench

`benches/logic.py` (bench `logic`, no corners) builds the model, runs each case in
`tests/cases/logic/` around the block models with its parameter file, counts the flops on
`count_clk` in a Yosys netlist, runs the loop filter's Verilator test and the Icarus reset test, and
prints one line a case, then `failures` and `cases`, the number of cases that passed. A case listed
in the bench as a known miss prints MISS with its reason and counts as neither; once it passes it
fails the bench until it is taken off the list. From `PYTHONPATH=. python3 benches/logic.py` on
commit aaf1f00 (and `signoff sim signoff/rufous_tick.toml logic` on commit 0a924ff, failures 0 and
29 cases), with the block parameters that the model bench fitted at typical on the schematic
(model figures):

| Case | Parameters | What is checked | Result |
|---|---|---|---|
| cold_start | typical | lock at 1.6 GHz in band 6, table valid, tracking, within 20 ps, no fallback, no assertion | pass, first lock at 189.96 us |
| retarget_drift | typical | 1.0, 1.2, 1.0 GHz after 1% of drift: each locked and settled within 2 us of its write, no fallback | pass, locked 0.76 us after each write, settled at 0.49 and 0.53 us |
| unequal_drift | typical | band 3 drifted 1%, band 4 0.2%: fallback, then lock in band 4 | pass, locked 26.2 us after the write |
| retarget_slow | typical | entry 4 codes off, first edge 833 ps late: settled and locked within 2.0 us, no fallback | pass, settled at 1.07 us, locked at 1.34 us |
| cal_success | typical | cal_failed low, keeper code 7 to 9, locked | pass, code 8 |
| cal_failure | pd_low_gain | cal_failed, keeper code 6, locked within 20 ps | pass |
| locked_low_in_cal | typical | internal lock during calibration with `locked` low throughout, then locked | pass |
| band_gap | band_gap | 2400 MHz between the mid codes of bands 3 and 4 goes to band 4 below code 200 | pass |
| code_ends | typical | with `CTRL.hold_band`, drift to code 511 and later to code 0: both reached, lock lost and found in another band, no jump | pass |
| loss_relock | typical | 2% step: locked low within 7 us, loss seen, relocked | pass |
| bad_writes | typical | six refused writes (the reserved CTRL bit is bit 4), each setting refused and changing nothing, lock kept | pass |
| jitter_start | jitter | cold start, calibration (code 7 to 9) and a 1.6 to 1.2 GHz retarget with 1 ps of reference and 0.3 ps of DCO period jitter | pass, code 8, locked 0.79 us after the write |
| retarget_entries | typical | 1.6 to 1.2 to 1.6 to 1.2 to 1.6 GHz, entry about 4 codes off both ways, first edge one output period late and early: each settled and locked within 2 us, no fallback | pass, worst settling 1.08 us, worst lock 1.35 us |
| opposite_ends | typical | N = 9 (code 431 of band 2) to 15 (code 123 of band 6) and back after 2% of drift: loaded code within 2 codes of the settled integral, within 2 us | pass, 0.84 and 1.00 codes |
| cal_dco_step | typical | 2% DCO step in calibration: cal_failed, code 6, a fallback, locked within 20 ps by 230 us | pass, locked at 200.6 us |
| band_move_retarget | typical | -14% drift moves N = 16 into band 7 in lock, no loss, then TARGET = 12: locked and settled within 2 us of the write, no fallback | pass, locked 0.76 us and settled 1.19 us after the write, band 5 |
| reference_stop | typical | reference stopped 10 us in lock: locked low within 0.5 us and while stopped, relocked by 40 us after, reference_lost_seen | pass |
| true_gap | true_gap | N = 10 in a gap between bands: gap state, no_lock_code, no fallback; then N = 16 locks | pass, locked 5.9 us after the second write |
| drift_move_n16 | typical | start-up at +12.5% of drift, ramp to -12.5% in 1 ms: two band moves up, no loss or fallback, in lock at the end, output period within 1% of the target's during the moves (band move note) | pass, `locked` low 13.21 us at most, 18.6 ps worst error in lock, shortest period 0.9966 of the target's |
| drift_move_n8 | typical | the same at N = 8: one band move up | pass, 13.15 us, 21.8 ps, 0.9979 |
| drift_move_down | typical | start-up at -12.5%, ramp to +12.5% in 1 ms at N = 16: one band move down | pass, 13.26 us, 29.4 ps, 0.9969 |
| lock_noise | dco_jitter | cold start with 1.76 ps a period of DCO white jitter: locked by 300 us, no loss (lock note) | pass, first lock at 200.6 us, calibration failed and one fallback |
| retarget_twice | true_gap | N = 12 counted after a gap, N = 16 written 3 us into that count: locked at N = 16 in band 6 within 10 us, entry within 4 codes, no fallback | pass, locked 3.26 us after the second write |
| bias_wait | typical | the first band count starts after the bias wait of 3.6 us | pass |
| move_write | typical | TARGET = 12 written during a band move's fine counts: locked and settled within 2 us of the write in band 5, no fallback | pass, locked 0.99 us and settled 0.81 us after the write |
| drift_move_rate | typical | drift_move_n16 with the ramp in 0.3 ms | pass, 13.29 us, 39.8 ps, 0.9966 |
| count_clk_domain | | flop bits clocked by count_clk in the RTL, at most 8 | pass, 8 |
| loop_filter_unit | | the loop filter's and lock detector's Verilator test (loop note) | pass, 13 tests |
| reset_icarus | | no unknown output in reset, after release and in a second reset | pass, 9,696 checks |

Each new case was run once on a scratch copy of the tree without the repair it covers, outside
the repository, and failed there:

| Case | Scratch copy | What failed |
|---|---|---|
| retarget_entries | divider restart tied low in the model, as the analog top had it | settling 2.35, 2.16, 2.07 and 2.20 us |
| retarget_slow | integral at its plain gain while saturated | settled at 1.96 us, locked at 2.40 us |
| count_clk_domain | the synchronous 16-bit counter | 24 flop bits on count_clk |
| cal_dco_step | no supervision in calibration and relock | cal_failed low on keeper code 7, out of lock at 230 us, 2 ns of phase error |
| band_move_retarget | drift carried in band 7's codes | a fallback after the retarget |
| band_move_retarget | the new N counted directly after a move (no carry across moves) | locked 27.36 us and settled 27.07 us after the write |
| move_write | the same | band 4 at 1300 us, 160 codes off, not locked, settled 12.98 us after the write |
| opposite_ends | drift carried in codes (a deliberate bug: the new entry's slope replaced by the old one's) | loaded 164.1 against a settled 157.1, then a fallback |
| reference_stop | no watchdog | `locked` high through the 10 us stop, no reference_lost_seen |
| true_gap | every entry taken as a lock code | two fallbacks by 300 us, no status bit |
| lock_noise | lock after 28 of 32 samples at magnitude 0 | `locked` low at 400 us, phase acquisition never left |
| retarget_twice | TARGET read live in the retarget's later steps | locked 24.88 us after the second write |
| bias_wait | the bias wait of 32 cycles | band search (state 2) at 2.68 us and state 3 at 3.0 us |
| drift_move_n16, n8, down | the move's counts at mid code and at the guess plus 32 codes | shortest output period 0.918, 0.946 and 0.988 of the target's |
| drift_move_rate | the logic of commit 31c4555 | 9 fallbacks |

The scratch copies for retarget_entries and retarget_slow ran before the saturated gain of 2 (loop
note); the others ran with the logic of this note less the one repair, each on the tree of its own
commit. No case is listed as a miss.

The bench takes 63 to 94 s of one core with its builds (1 to 2.2 minutes of wall time with the
machine's load average near 10). With the 29 cases of commit aaf1f00 it took 82 to 85 s of CPU. The OpenROAD flow has not been run on this logic, so its timing is
not known yet. The widest paths are the sequencer's products in one step
(16 by 16 bits for the retarget) and the divider's two subtractions a cycle.
