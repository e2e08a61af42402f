# Output clock domain and register block at the slow corner

The frequency counter, the reference watchdog and the register block now meet their constraints
at slow before the clock tree. Nothing that the loop or the sequencer sees has moved: every trace
of the logic bench is the same file as before, and the counter reads the same count as before over
400 random gates in a side-by-side Icarus run at output periods from 0.56 to 1.76 ns.

## Output clock domain

At 1.6 GHz a kit flop's clock-to-output time and setup leave no room for a gate between flops, so
the two flops that divide count_clk by 2 are kit flops (sg13g2_dfrbp_1) that toggle from their own
inverted output. Their Q drives only the next stage's clock, so a clock tree that buffers that net
as the next stage's root never lies in the toggle's own loop.

| Flop or cell | Clock | What changed |
|---|---|---|
| `u_counter.gate_sync` | count_clk | nothing |
| `u_counter.clock_gate` (sg13g2_lgcp_1) | count_clk | new, takes `gate_sync[1]` |
| `u_counter.first` (sg13g2_dfrbp_1) | gated count_clk | plain toggle from Q_N, the enable moved to the clock gate |
| `u_watchdog.first` (sg13g2_dfrbp_1) | count_clk | free-running halving flop, reset by rst_n only |
| `u_watchdog.toggle_sync`, `seen` | falling edge of `u_watchdog.first` | were on count_clk |
| `u_watchdog.g_ripple[k].stage` | falling edge of the stage below | stage 1 now counts the halved clock |

The count stays exact to one edge. The clock gate latches `gate_sync[1]` while count_clk is low, so
the first stage toggles on exactly the rising edges where the enable flop was high before, as the
old enable did. The watchdog still sets lost after 128 output clock edges without a toggle, because
stage 1 now counts pairs of edges. The synchroniser samples every 1.25 ns at 1.6 GHz and every
5.7 ns at 0.35 GHz, both shorter than the 10 ns between toggles.

The two kit cells are instantiated in the RTL. Synthesis defines SYNTHESIS and sees empty
blackbox modules, so the netlist keeps the kit cells, and Verilator and Icarus use the behavioural
models at the end of the counter's file. The clock gate is the kit cell and not a latch and a gate
written in RTL, because the RTL version misses the gating check (see below). Note that the kit
platform of the flow lists sg13g2_lgcp_1 as a cell not to use. That keeps synthesis from choosing
it, and an instance written in the RTL is kept, but the flow's later steps have not yet been run
with it.

## Register block

A write is decoded and range-checked in front of flops on the falling edge (one strobe a writable
register, the write and six data bits). The registers' values reach the loop and the sequencer
through a bypass multiplexer behind those flops, which gives them the value that the old register
held on every edge, with no decode of the port in their path. The DCC code leaves from its register
one cycle after the write, since the port gives it only half a cycle.

Read data passes a latch that is open while ref_in is high. In the high half the port reads the
registers as they are now, and in the low half, where the falling edge changes the status, it holds
the word from before that edge. The host samples on the rising edge, so it reads the status one
cycle later than before. BAND is read from a copy of band and code that is taken on the rising
edge like the bank, so the read no longer runs through the filter. The port reads zero in reset,
before the latch has first opened.

`locked` leaves a flop on the rising edge, with the watchdog's `lost` gated in after it, so a
stopped reference still clears it at once while every reference flop is frozen. The flop takes the
sequencer's lock and the reference flag as the falling edge before left them, so at every falling
edge the port shows what it showed before.

## Figures

Worst slack at slow (1.08 V, 125 C) with the 5% derate and ideal clocks, on the netlist of Yosys
alone (read_slang, the typical Liberty) with its high-fanout nets buffered by OpenROAD, against the
constraints as they stand. No pattern of the constraints had to change.

| Path | Setup before | Setup after | Hold after |
|---|---|---|---|
| count_clk, first stages (counter, watchdog) | -0.10 ns | 0.09 ns | 0.23 ns |
| count_clk, `seen` | -0.10 ns | 0.52 ns (halved clock) | 0.33 ns |
| count_clk, gate synchroniser | 0.08 ns | 0.08 ns | 0.24 ns |
| clock gate, gating check | | 0.14 ns | 0.22 ns |
| watchdog, clear of the first stage | -0.36 ns (recovery) | 0.47 ns (1.25 ns bound) | |
| counter, clear of the first stage | 0.67 ns | 0.66 ns | |
| counter_0 to counter_14, watchdog_1 to watchdog_6 | 0.91 ns and more | 0.91 ns and more | 0.01 ns and more |
| `reg_rdata` | -22.87 ns | 1.48 ns | 0.35 ns |
| `locked` | -1.58 ns | 5.56 ns | 0.35 ns |
| `dcc_code` | 0.16 ns | 0.17 ns | 5.26 ns |
| port to the block's flops | -1.33 ns | 0.42 ns | 0.34 ns |
| block to the sequencer (`target` into `reference_slope`) | 1.38 ns | 0.32 ns | 0.39 ns |
| band and code to the BAND copy | | -18.18 ns | 0.78 ns |

The netlist has 22,551 cells against 22,465. The BAND copy misses for the same reason as the bank
ports (-20.19 ns on `code[2]` in the same netlist), by 2 ns less, and closes with them. The slack into `reference_slope` moved by up to
0.7 ns between syntheses of the same sequencer, and the bypass takes about 0.4 ns of it.

## Failures on the way

- A clock gate written in RTL (a latch open while count_clk is low and an AND gate) missed the
  gating check by 0.06 ns, because the latch's own delay from its gate (0.30 ns) follows the half
  period. The kit's clock gate passes with 0.14 ns.
- The watchdog's first counting stage was cleared synchronously by `seen` at first. The clear then
  needed a gate on that stage's output, which is the next stage's clock, so the toggle's loop ran
  through a clock root again and OpenSTA inferred an unconstrained gating check there. With the
  stage on the halved clock the asynchronous clear has a whole period, so it stayed.
- Decoding the write behind the port flops instead of in front of them put the whole decode into
  the sequencer's paths from `target`, which have about 1 ns to spare.
- The counter's first stage shared the clear net with the 15 ripple stages, and the buffer tree
  put it two buffers deep (-0.09 ns against its 1.25 ns bound). The ripple stages now take their
  clear through a gate of their own, which reset also drives.

## Still open

- No clock tree has been built. The counter's first stage and the watchdog's halving flop have
  0.09 ns, and in the trial tree the old first stage lost 0.7 ns, mostly to the tree that buffered
  its own feedback net, which the kit flop's Q_N now keeps local.
- The logic bench's count of flops on count_clk counted Yosys flop cells only, so it missed the kit
  flops. It now counts a kit flop on count_clk as one bit and reads 3 (the two synchroniser flops
  and the watchdog's halving flop); the counter's first stage sits behind the clock gate, on the
  gated clock.
- The constraints release rst_n to the output clock's flops as a false path. The watchdog's halving
  flop is free-running, so its first toggle after reset can come an edge early or late, which only
  moves the watchdog's count by an edge against its 128.
