# Timing repair of the tracking path

This is attempt 1 at the tracking path's timing, and it is not in the design: it was built and
measured in a scratch tree, it still misses by about 1 ns, it doubles the logic bench's time, and
the model's start command (used by the loop bench's model run) no longer reaches the code with it.
The design keeps the filter as it was, which misses the half cycle by about 20 ns at slow.

The loop samples the detector on the falling edge of ref_in, and the bank beside the DAC takes band
and code on the next rising edge, so the code has the half cycle after the sample. Read at the slow
corner, the filter and the modulator needed about 20 ns there, because the sample went through the
decoder, the product `ki x d2`, the saturated run's window, three clamps, the rounding and the
modulator's two sums, each a carry chain of up to 27 bits.

## The change

The filter now works a cycle ahead. In the cycle before the sample it forms, from the state that the
coming edge will load (integral, saturated run, residue and gains), the next integral and the final
code for each of the eight detector values in both gears, and the code for the open loop. These sit
in flops. The half cycle after the sample holds only a one-hot and-or of the sample's own flops, then
the gear, then the open loop. The decoder now sits in front of the sample's flops, in the 2.5 ns that
the detector's input delay leaves before the falling edge.

Inside the cycle ahead, every outcome of a clamp has its own sum, formed beside the others, and the
comparisons only select one. The modulator's carry is the carry of the word's fraction plus the
residue, so the code is the whole part of integral, proportional term, half an LSB and residue, and
the residue adds a 6-bit carry at the end. Every sum on the path uses a parallel-prefix adder,
because the synthesis maps a plain `+` onto a ripple carry of about 0.2 ns a bit at slow.

The gain words change 17 cycles after a load, when the division is done, and the candidates need the
new words a cycle earlier. The filter therefore has its own division, with the same start, busy and
done as the sequencer's divider, but on the 17 bits a reciprocal can have below its clamp, so the
words are staged 10 cycles after the start. A copy of the words a cycle ahead feeds the candidates.

The outputs switch between the presets and the loop on a copy of `running` that drives nothing else.
Band, p and keeper still pass that one mux, which meets timing with 0.96 ns to spare.

| Signal | Before | Now |
|---|---|---|
| `integral_word` to the sequencer | the filter's whole chain after the sample | a mux of flops after the sample, the same value |
| code step | added with the loop closed or open | added with the loop open only, where the sequencer uses it |
| `d2`, `lead`, `magnitude`, `saturated` | decoded after the sample's flops | the same values, from flops |

Every output of the loop logic is the same as before, cycle by cycle, with one exception: a code step
with the loop closed, which the sequencer never issues (calibration opens the loop on the edge that
sets the step and closes it two cycles after the step returns to zero). The 26 traces of the logic
bench are identical to the byte, and a random testbench of the old and new loop logic side by side
(reset, loads, slopes, gears, open loop, steps and clamps at both code ends) found no difference in
2.4 million compares.

## Figures

The figures are worst setup slack at slow (1.08 V, 125 C) with the 5% derate, ideal clocks and the
high-fanout nets buffered, on the netlist of Yosys alone (`read_slang`, `synth -flatten`, `abc` on
the typical Liberty). On that netlist the code path was 21.1 ns long before the change, against
18.2 ns in the flow's. Repeated runs of small changes moved a figure by up to 0.5 ns.

| Step | Code at the bank | Candidates | Residue | Integral | Cells |
|---|---|---|---|---|---|
| before | -21.11 ns | | -11.59 ns | -2.51 ns | 22,465 |
| 1: same cycle, eight candidates from the state just loaded | -10.34 ns | | -5.85 ns | -2.48 ns | 25,341 |
| 2: a cycle ahead, plain clamps after each sum | -2.64 ns | -9.11 ns | 0.08 ns | -0.88 ns | 28,231 |
| 3: rst_n out of the look-ahead, every clamp outcome its own sum | -1.05 ns | -2.56 ns | 0.60 ns | 0.35 ns | 30,662 |
| 4: the word's fraction kept with each candidate, the open loop's step as a 6-bit sum | -0.86 ns | -3.40 ns | 0.28 ns | 0.81 ns | 31,215 |
| 5: gain words a cycle ahead in flops, half an LSB as a constant in the carry-save stage | -0.86 ns | -1.04 ns | 0.20 ns | 1.23 ns | 30,502 |
| 6: a second, active-low one-hot sample for the wide muxes | -0.88 ns | -1.07 ns | 0.98 ns | 0.88 ns | 30,755 |

The filter's division went from -1.50 ns to 0.79 ns, and the worst path from the sample into the
sequencer from -22.4 ns to -11.9 ns. Hold slack on ref_in stays at 0.23 ns or more. The failing
endpoints of these paths went from 60 (9 code bits, 24 integral bits, 21 divider bits, 6 residue
bits) to 66 (9 code bits and 57 of the 144 candidate bits).

In step 1 the sample still waited for two 27-bit sums, each mapped as a ripple carry. In step 2 the
sample's three decoded bits drove every candidate mux through 2.2 ns of buffers, and the candidates
hung off rst_n, which arrives 1 ns after the rising edge and is captured at the falling one. A first
cut of step 2 wrote the prefix adder as a function called in loops: `read_slang` stopped at its
unroll limit of 4000, and Verilator took 5 minutes to build the logic test.

## What is still missing

The code misses the bank by 0.88 ns on the open loop's step: the sequencer's `code_step` flop, a
7-bit sum and the clamp take 2.6 ns against 1.8. A step that comes from a flop a cycle earlier, or is
applied to the held code's top bits only, would close it. The candidates miss by 1.07 ns, on the path
from the sample's flops through the integral's mux and its fan-out into the 27-bit sums. Flops for
the gain multiples (about 200 bits for the current and the staged words each) and a narrower sum for
the code's whole part are the next steps.

The logic bench now takes 5.9 minutes of one core instead of 2.8, for the 16 candidates' sums at
every edge. Verilator runs a plain sum in place of the carry network (the same function, checked by
the bench traces and the random testbench with the network in), which halved the 10.4 minutes it
took with the network. The budget for the logic bench is 2 minutes.

The model's `start` command (bench model, case `phase_step`) writes the filter's integral, run flag
and the modulator's residue just after a falling edge. With the filter a cycle ahead, that write no
longer reaches the code, and the loop carries on from its own candidates. The command must instead
load its band and code through the loop's own load on that edge. No logic bench case uses it.

The logic grew from 2.83 to 3.90 x 10^5 um^2 in the typical Liberty and from 1,426 to 2,148 flops,
mostly in the candidates and the prefix adders.
