# Closed-loop model harness

The model closes the PLL around the real logic (`rufous_tick_logic`, with its sequencer, counter and
registers) with one real-number model for each block. The reference source drives `ref_in`, the
detector model compares it with the divider's feedback and returns the same `up` and `dn`
thermometer bits as the transistor detector, the logic sets band and code, and the DCO model runs at
the frequency that the band and code give. The divider's output clock also feeds the logic's
frequency counter and reference watchdog (`count_clk`). As in the analog top, band and code reach
the DCO model, and the programme bits and `divider_restart` reach the divider model, through one
register on the rising edge of `ref_in`.
Every edge is an event in simulated time with femtosecond resolution, and a run of a few hundred
microseconds takes about half a second of one core.

`make model` builds `build/model/rufous_model` with Verilator (`--binary --timing`). A run takes these
plusargs:

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | block parameters (required) |
| `+case=FILE` | scenario (required) |
| `+trace=FILE` | one CSV line a reference cycle (optional) |
| `+seed=N` | seed of the reference and DCO jitter (default 1) |

The run prints one line for each `expect`, then `expects = N, failed = M`, and exits non-zero when an
expect fails or a file cannot be read.

## Block models

| Model | Equation |
|---|---|
| `rufous_dco_model` | `f = f_table(band, code) (1 + drift)`, with `f_table` linear in code between the points of the band, and each period drawn with `dco_jitter_ps` rms of white jitter |
| `rufous_divider_model` | `clk_out` toggles on each DCO rising edge; fb rises `divider_delay_ps` after the N-th rising edge of `clk_out`, and stays high for 4 ns; a restart starts a new count |
| `rufous_pd_model` | `e = t_fb - t_ref - offset`; `up[0]` when `e > 0`, and level `k` of the magnitude when `abs(e)` exceeds `pd_threshold_ps(keeper, k)`; `dn` likewise for `e < 0`. A missing fb edge within 5 ns before ref counts as fb late. Outputs settle 2 ns after the ref edge |

The DCO asserts that band and code are never unknown. The top counts three kinds of assertion, so a
scenario can expect none of them: `locked` high over more than 64 saturated cycles of one sign
(`lock_errors`), `locked` high with the code at 0 or 511 (`range_end_in_lock`), and a step of more
than 64 codes in one cycle while the loop is closed and nothing was loaded (`code_jumps`, the mark of
a wrapping sum). Each prints its first occurrence.

## Parameter file

One entry a line, `NAME INDEX1 INDEX2 VALUE`, with `#` starting a comment. Every entry in the table
must be present, and a missing or unknown entry stops the run.

| Entry | Indices | Value |
|---|---|---|
| `dco_mhz` | band 0 to 7, code | DCO frequency in MHz (twice the output); every band needs codes 0 and 511, and any codes between |
| `divider_delay_ps` | N 8 to 16, 0 | delay from the output edge that ends the count to the fb edge |
| `pd_offset_ps` | 0, 0 | input time where the sign flips, fb late positive |
| `pd_threshold_ps` | keeper 0 to 15, level 1 to 3 | input time above the offset where the magnitude reaches the level, mirrored for the other sign; must rise with level |
| `ref_jitter_ps` | 0, 0 | rms white period jitter of the reference |
| `dco_jitter_ps` | 0, 0 | rms white period jitter of the DCO |

`tests/cases/logic/typical.params` holds the parameters that the model bench fits at typical on
the schematic, and says where each one comes from.

## Scenario file

One command a line, `TIME_US COMMAND ARGS`, in rising time, with `#` comments. The run stops at `end`,
and a file without `end` is an error.

| Command | Action |
|---|---|
| `reset` | drive `rst_n` low |
| `release` | release `rst_n` 0.1 ns after the next rising edge of `ref_in` |
| `write ADDR VALUE` | write a register through the register port (takes two reference cycles) |
| `read ADDR` | read a register, printed and kept as the signal `read` |
| `drift PERCENT` | step every DCO frequency to this fraction from its table |
| `drift_ramp PERCENT US` | ramp the drift linearly to PERCENT over US microseconds |
| `band_drift BAND PERCENT` | a further drift of one band alone, for unequal drift |
| `ref_pm PS MHZ` | sinusoidal phase modulation of the reference, amplitude in ps |
| `first_edge PS` | from now on, place the first fb edge after each divider restart this far after the next reference edge (negative is early) |
| `ref_stop` | stop the reference after its current cycle |
| `ref_resume` | start the reference again on the 10 ns grid |
| `expect SIGNAL OP VALUE` | compare a signal now with `==`, `!=`, `<`, `<=`, `>` or `>=` |
| `print SIGNAL` | print `value SIGNAL = X` |
| `lowest_reset` | restart the lowest and highest code seen |
| `end` | stop the run |

A command that takes time (`release`, `write`) moves the clock on, so the next line must lie later.

| Signal | Meaning |
|---|---|
| `locked`, `loop_locked` | the locked port, and the loop's own lock detector |
| `band`, `code`, `keeper`, `n` | DCO band and code, keeper code, divide ratio |
| `integral` | the filter's integral in codes, with its fraction |
| `gear` | 1 in tracking |
| `state` | sequencer state (see the sequencer note) |
| `target`, `refused`, `cal_failed`, `table_valid`, `loss_seen`, `reference_lost_seen`, `no_lock_code`, `move_seen` | register and status bits |
| `loaded_code`, `abs_entry_error` | the code that the sequencer loaded last, and its distance from the integral now, in codes |
| `phase_error_ps`, `abs_phase_error_ps`, `saturated` | the last comparison |
| `out_mhz`, `drift_pct` | output frequency and the common drift |
| `first_lock_us` | first rise of `locked` after time 0 |
| `lock_us`, `settle_us` | after the last register write: first rise of `locked` after it went low, and the last cycle with more than 20 ps of error |
| `fallbacks`, `losses` | returns to frequency acquisition from phase acquisition, calibration or relock, and from lock |
| `locked_in_cal`, `internal_lock_in_cal` | cycles of calibration and relock with `locked` high, and calibration cycles with the loop's own lock high |
| `lowest_code`, `highest_code` | codes seen with the loop closed since `lowest_reset` |
| `lock_errors`, `range_end_in_lock`, `code_jumps` | assertion counts |
| `read` | the last register read |

The first fb edge after a restart is placed exactly: the divider counts output edges until one more
would land past the requested time, then delays that edge by the rest. The added delay stays until
the next restart, which in the loop is the same as a step of the DCO's phase.

## Trace

The trace has a header and then one line at each falling edge of `ref_in`, just after the logic has
sampled the detector:

    cycle,time_ns,phase_error_ps,band,code,code_fraction,locked,gear,state,saturated

`phase_error_ps` is `t_fb - t_ref` of the comparison that was sampled, `code` the code that the
DCO runs at, `code_fraction` the filter word's fraction (0 to 63/64), `gear` 1 in tracking, and
`state` the sequencer state.
