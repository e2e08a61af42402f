# Timing constraints of the logic

The logic runs on two clocks. The reference `ref_in` (100 MHz) clocks every flop of the loop, the
sequencer and the registers on its falling edge, and the watchdog's toggle flop on its rising edge.
The output clock `count_clk` clocks the first stage of the frequency counter and the watchdog, and
every later stage of both ripples on the falling edge of the stage below. `flow/constraints.sdc`
describes this to the flow, which reads it as `SDC_FILE`. It times the loop's half cycle as it runs.
The detector is sampled on the falling edge, the filter and the modulator work through the second
half, and the DAC's bank takes band and code on the next rising edge.

## Clocks

| Clock | Defined on | Period | Clocks |
|---|---|---|---|
| ref_in | port `ref_in` | 10 ns, high 0 to 5 ns | the loop, sequencer, registers (falling edge), watchdog toggle (rising edge) |
| count_clk | port `count_clk` | 0.625 ns (1.6 GHz, the highest output frequency) | counter gate synchroniser and first stage, watchdog synchroniser, `seen` and first stage |
| counter_0 | Q of `u_counter.first` | 1.25 ns | counter stage 1 |
| counter_k, k = 1 to 15 | Q of `u_counter.g_ripple[k].stage` | 1.25 ns times 2^k | counter stage k + 1 |
| watchdog_0 to watchdog_7 | Q of the watchdog's stages | 1.25 ns to 160 ns | the next stage, and `lost` after stage 7 |

Each ripple stage gets a generated clock on its register's output pin, so every stage is timed at its
own rate. The first stage divides count_clk by 2. A later stage toggles on the falling edge of the
stage below, so its clock takes edges 2, 4 and 6 of the clock below (`-edges {2 4 6}`), and its
source is the output pin of the stage below. We first put the source on the register's own clock
pin, and OpenSTA then searched for minutes before timing anything.

The layout is read flat, so the file finds each register by its leaf instance (for example
`u_counter.g_ripple[3].stage$_DFF_NP0_`) with a pattern such as `u_counter.g_ripple[3].stage*`. A
pattern that matches no register or more than one stops the flow with an error. The names come from
the flow's synthesis, which names each flop after the register it drives.

The flow takes its synthesis delay target from the first line of the SDC that holds `-period`, a
comment included, so `ref_in` comes first with literal figures and no comment above it names the
option (`flow/config.mk` sets the target to 5 ns itself).

## Ports

| Ports | Constraint | What it stands for |
|---|---|---|
| up, dn | input delay 2.5 ns max, 0 min, after the rising edge | the SAFFs resolve within 2.5 ns of the compared edges, their buffers included, and hold until the next rising edge |
| band, code, p, n16, keeper, divider_restart | output delay 0.4 ns max, 0 min, before the next rising edge | kit buffer before the bank (0.10 ns at slow), bank flop setup (0.18 ns at slow), and the buffer that brings ref_in to the logic later than to the bank (0.09 ns at slow) |
| reg_addr, reg_wdata, reg_write | input delay 2 ns (20% of the period) after the rising edge | the host's flop and wires |
| reg_rdata, dcc_code, locked | output delay 2 ns (20%) before the rising edge | the host's wires and setup |
| rst_n | input delay 1 ns after the rising edge | the tile's reset synchroniser and its wire |
| every input but the clocks | driving cell sg13g2_buf_1 | the kit buffer that each signal passes in the analog top |
| every output | load 5 fF | a kit buffer's input (sg13g2_buf_1, 2.3 fF) and the wire |

The 0.4 ns was read from the kit's slow Liberty on a bank flop (sg13g2_dfrbp_1) behind a
sg13g2_buf_1, as the analog top has them. The 2.5 ns is the detector's share of the reference cycle in
the architecture (Budgets).

## The clock tree

The bank and the divider's programme register take `ref_in` straight from the analog top's buffer,
while the logic's flops sit at the end of its own tree. Every output is therefore launched late by
the tree's insertion delay, which a trial tree of the flow's netlist put at 1.75 to 1.96 ns at slow
(about 1,400 sinks in clusters of 8). The SDC reads `::clock_tree_built`, which the flow sets when it
reads the file again after the tree is built.

| | Before the tree | With the tree built |
|---|---|---|
| setup uncertainty, ref_in | 0.12 ns | 0.02 ns |
| setup uncertainty, rising to falling edge and back | 0.62 ns | 0.52 ns |
| setup uncertainty, output clocks | 0.07 ns | 0.02 ns |
| hold uncertainty | 0.06 ns | 0.01 ns |
| output delays | plus 1.8 ns for the tree | as in the table above |

The 0.1 ns is skew before the tree exists, 0.5 ns is the reference's duty (45% to 55%) on every
transfer between its two edges, and 20 ps covers edge jitter (the output clock's period jitter is at
most 15 ps peak to peak). With the tree built, OpenSTA launches the outputs at the end of the tree and
captures them at the ideal edge of the port, which is what the analog top does.

We tried `set_clock_latency` on ref_in with `-network_latency_included` on the port delays, but
OpenSTA's `write_sdc` drops the flag, and the flow carries the SDC from stage to stage with it.

## Crossings

The reference and the output clock are unrelated, and no path between them is checked for hold.
`set_clock_groups -asynchronous` would also drop the bounds below, because OpenSTA gives clock groups
precedence over `set_max_delay`, so every crossing is listed instead.

| From | To | Constraint | Reason |
|---|---|---|---|
| counter stages (their clocks) | `u_counter.count` | max 35 ns, clock latency ignored | read at least 40 ns after the gate closes, the last edge within three output periods of the close |
| `u_counter.clearing` | first stage's clear | max 1.25 ns | released with the gate's opening, and the gate passes two count_clk flops first |
| `u_counter.clearing` | later stages' clear | max 2.5 ns | four count_clk edges before the second stage can clock |
| `u_counter.gate` | `gate_sync[0]` | false path | same delay at opening and closing, so the count stays exact to one edge |
| `u_watchdog.toggle` | `toggle_sync[0]` | false path | the watchdog allows 128 edges |
| rst_n | count_clk flops | false path | their inputs equal their reset values while it is released |
| `u_watchdog.lost` | ref_in domain (the flag's set) | false path | the flag is cleared only after the sequencer has seen the reference again |

Within the watchdog, `seen` clears the ripple on a count_clk edge. The first stage's recovery is timed
on count_clk. A later stage cannot clock until two more edges have passed, nor `lost` until 128, so
those clears get a 1.25 ns bound and no removal check.

With clock latency ignored, the counter's read bound covers only the wires before the tree is built,
and the ripple's whole delay afterwards. In the trial tree the ripple reached stage 15 in 16.2 ns.

## Reset

`rst_n` clears almost every flop asynchronously. The tile releases it synchronously to a rising edge
of ref_in, so recovery and removal are timed against the logic's next falling edge (4 ns after the
release, less the duty's 0.5 ns), and against the rising edge for the watchdog's toggle.

## Check

The RTL was synthesised twice: with Yosys alone (`read_slang`, `synth -flatten`, `dfflibmap` and
`abc` on the typical Liberty, 22,465 cells), and with the flow's own synthesis step (37,443 cells).
A synthesised netlist has no buffers, so a reset net of 1,400 loads took 32 ns. The high-fanout nets
were therefore buffered with OpenROAD's `repair_design` on a rough placement with no wire load, and
each netlist was read into OpenSTA with the slow Liberty (1.08 V, 125 C), the SDC, ideal clocks and
`set_timing_derate -early 0.95 -late 1.05`.

`check_setup` reports no unconstrained endpoint, no unclocked register, no loop and no bad generated
clock. In `report_checks -unconstrained` the only endpoints left are the false paths above, the
clock pins, and in the flow's netlist the inputs of the counter's read multiplexer where a ripple
clock enters as data (the read register behind them is timed). All 24 generated clocks are found.

| Group | Setup, Yosys alone | Setup, flow's synthesis | Hold, Yosys alone | Hold, flow's synthesis |
|---|---|---|---|---|
| ref_in | -22.87 ns (`reg_rdata[0]`) | -20.01 ns (`reg_rdata[1]`) | 0.25 ns | 0.25 ns |
| count_clk | -0.10 ns (`u_watchdog.seen`) | -0.10 ns | 0.02 ns | 0.02 ns |
| counter_0 | 0.91 ns | 0.83 ns | 0.03 ns | 0.12 ns |
| counter_1 to counter_14 | 2.16 ns and more | 2.08 ns and more | 0.02 ns | 0.10 ns |
| watchdog_0 | 0.94 ns | 0.94 ns | 0.02 ns | 0.02 ns |
| watchdog_1 to watchdog_6 | 2.19 ns and more | 2.19 ns and more | 0.01 ns | 0.01 ns |
| recovery and removal | -0.36 ns (`u_watchdog.first`) | -0.36 ns | 0.70 ns | 0.70 ns |
| crossings and watchdog clears (max delay) | 0.34 ns | 0.34 ns | none checked | none checked |

counter_15 and watchdog_7 clock nothing with a data check. Before the tree a ripple stage's own path
leaves out its clock-to-output time, because the stage launches from its clock's source pin, so those
setup figures are about 0.3 ns optimistic and the hold figures as pessimistic. With the tree built,
the clock's latency includes it.

The half-cycle paths show against their edges. The detector's inputs launch at the rising edge with
2.5 ns and are captured at the falling edge at 5 ns (slack 1.71 ns). Band and code launch at the
falling edge and are required at the next rising edge at 10 ns, less 0.62 ns of uncertainty and
2.2 ns of output delay before the tree. The flow's netlist misses there by 18.2 ns, and 311 endpoints
of ref_in miss in all. The misses are described in the note on the logic's timing at slow.

The trial tree (the flow's netlist placed at 40% utilisation, `clock_tree_synthesis` with clusters of
8, placement parasitics, no timing repair), read with `::clock_tree_built` set and propagated clocks,
gave -23.07 ns on ref_in, -0.83 ns on count_clk (`u_counter.first`), -0.43 ns for the watchdog's first
stage recovery, 0.21 ns for the max delays and no hold miss.
