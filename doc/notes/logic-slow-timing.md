# The logic misses timing at slow

The figures here are those of the logic before the first timing repairs; the notes on the
sequencer's, the output clock domain's and the filter's repairs give the figures after them.

Read with its constraints (see the note on the logic's timing constraints) at the slow corner, before
layout, the flow's netlist of the logic misses setup at 314 endpoints. The figures below are setup
slack at slow (1.08 V, 125 C) with the 5% derate, ideal clocks, 1.8 ns for the clock tree on the
outputs, the high-fanout nets buffered and no wire load. They come from the flow's own synthesis at
a 5 ns target. Timing repair in the flow can win back part of a nanosecond, not tens.

| Path | Worst slack | Endpoints |
|---|---|---|
| detector sample to code at the bank (half cycle) | -18.2 ns | 9 |
| `running` to band and p through the preset mux (half cycle) | -0.7 ns | 6 |
| detector sample to the modulator's residue (full cycle) | -8.8 ns | 6 |
| sequencer registers (full cycle), worst from the detector sample | -16.8 ns (`divide_numerator`) | 186 |
| sequencer's and filter's dividers, two quotient bits a cycle | -9.7 ns, -6.0 ns | 67 |
| detector sample to `reg_rdata` through the BAND register | -20.0 ns | 15 |
| register block and status, launched on the falling edge | -1.5 ns (`locked`), -0.5 ns (`target`) | 22 |
| output clock: synchroniser to first stage and to `seen` | -0.10 ns | 2 |
| output clock: `seen` to the watchdog's first stage (recovery) | -0.36 ns | 1 |

## Cause

The half cycle from the falling edge to the bank holds the whole filter and modulator. From the
sample register the path runs through the decoder, the product `ki x d2`, the clamp to the saturated
run's window, the clamp to the code range, the sum with the proportional term and its clamp, the
rounding, the modulator's two additions and its saturation, each a carry chain of up to 27 bits.
That takes about 20 ns at slow, where the half cycle leaves 5 ns less 0.5 ns for the reference's duty,
the output delay and the logic's clock tree.

The tree makes it worse. The bank takes ref_in from the analog top's buffer, but the logic's flops
sit about 1.8 ns down their own tree at slow (a trial tree of 1,400 sinks), so the outputs leave that
much later, and the architecture's budget ("filter done by 9 ns") left no room for it.

The sequencer reads the filter's integral combinationally (`integral_word` is the next integral,
computed from the sample), so its retarget and band-move arithmetic (a 48-bit product into
`divide_numerator`, the sums behind `code_sum` and `reference_x`) hangs off the same chain and must
finish within one cycle. The BAND register reads the combinational code the same way.

At 1.6 GHz a kit flop's clock-to-output time (0.33 ns at slow), one XOR (0.14 ns) and the next flop's
setup (0.19 ns) already exceed 0.625 ns, and the counter's first stage and the watchdog's `seen` each
have an XOR between flops. In the trial tree the first stage got worse (-0.83 ns), because its
feedback passes its own output net, which the clock tree buffers as counter_0's root. The watchdog's
clear from `seen` crosses a buffer before the first stage's reset pin and needs 0.29 ns of recovery.

## Fix

- Take the loop's arithmetic out of the half cycle. The code for each of the 15 detector values (and
  the saturated slews) depends only on registered state, so the candidates can be formed ahead and
  the sample only selects one at the falling edge, a mux of about 1 ns. The integral's own update
  must then fit a full cycle, which at slow needs its chain of clamps and carries shortened as well.
  Alternatively the bank's clock comes from the logic's tree, which returns the 1.8 ns.
- Drive band and p from flops with no mux after them. The loop already loads the presets into them
  on `load`, and only the time before the first falling edge in reset needs another answer.
- Feed the sequencer from the registered integral (`integral_q`) and register `x_now` before the
  product. Run both dividers one quotient bit a cycle, or split each step over two cycles.
- Read BAND from the registered band and code.
- Run the counter's first stage as a plain toggle from its inverted output (sg13g2_dfrbp_1 has Q_N)
  behind a kit clock gate (sg13g2_lgcp_1) driven by `gate_sync[1]`, so no gate sits between flops.
  The watchdog's synchroniser and `seen` need no 1.6 GHz and can run on the first ripple stage
  (1.25 ns), with `seen` clearing the first stage synchronously.
- The register block's flops change on the falling edge, so the port has half a cycle on each side.
  Either the port's timing is set against the falling edge in the tile, or the block moves to the
  rising edge.
