# Feedback divider

The divider counts N = 8 to 16 periods of the output clock (clkp/clkn from cml_divide2) for every
rising edge of fb. It is a chain of 2/3 cells with range extension: a CML first cell on vdd_cml, the
output path's cml_to_cmos as its own converter, three TSPC cells on vdd, and a TSPC retiming flop.
With n16 low the third cell ends the chain and N = 8 + 4 p2 + 2 p1 + p0. With n16 high the fourth
cell joins through the OR gate at the third cell's modin, and the p bits must be 0 (N = 16).

## Cell operation

Every cell runs the same logic on the rising edge of its input clock. Its output period starts when
out rises and lasts two input periods, or three when the swallow bit e is set:

    out'    = not out or e
    modout' = not out and modin
    e       = modout and p        (in the CML cell: e' = not out and modin and p)

So a cell samples modin at the edge that starts its output period, and stretches that period's high
phase by one input period when modin and p are both high. The modin that it samples was launched by
the previous output period, so the path through the converter and the next cell has a whole output
period to settle. The last cell's high phase is the long one, and the mux picks the third or fourth
cell's output; the retiming flop samples it on the converted first-cell clock (q1), so the rising
edge of fb is one flop delay after a q1 edge and its high time is at least four clock periods.

The CML cell has one npn level: the sampling group is an emitter-coupled OR or NOR against vref
(half a swing below vdd_cml), over an NMOS clock pair and an NMOS tail. Source followers drop the
clock by about 0.6 V to suit the clock pair and keep the load on cml_divide2 small. The CMOS product
of modin and p is shifted to a CML level by a switched 150 uA sink into 2 kohm.

## Ports

| Cell | Ports, in order |
|---|---|
| divider (spice/divider.sp) | vdd vdd_cml vss ibias_cml ibias_conv clkp clkn p0 p1 p2 n16 restart fb |
| divider_cml_cell | vdd vdd_cml vss ibias clkp clkn p modin outp outn |
| divider_tspc_cell | vdd vss clk p modin modout out restart_b |
| divider_retime | vdd vss clk d q |

The CML cell has no modout, because nothing sits ahead of it. Its p and modin are 1.2 V CMOS, and
outp/outn are CML levels for the converter. ibias_cml feeds the CML cell's own diode and ibias_conv
the converter's, 50 uA each from the bias cell. restart is 1.2 V CMOS, high for one reference cycle.

## Restart

A retarget must start the new count on a reference edge, or the first fb edge with the new N lands
anywhere in a reference period. The logic raises `divider_restart` on the falling edge of ref where
it changes N, and the analog top takes the restart and the programme bits in one register of kit
flops (`sg13g2_dfrbp_1` on the buffered ref) on the next rising edge, beside the DAC's bank. So
restart is high for exactly one reference cycle, and it meets the new N from its first moment.

While restart is high the three TSPC cells hold out and modout at 0. In each flop of a cell a PMOS
holds the output stage's node (qb, mb) high and an NMOS in series with that stage's pull-down cuts
it, so the hold never fights the clock, and the cells need no clock edge to enter it: the second
cell's clock keeps running, the later cells' clocks stop low. With modin at 0 the CML cell divides by
2, and the retiming flop samples fbd at 0 and clears, so no fb edge leaves in that cycle. When restart
falls, the next q1 edge ripples through all three cells at once, which is the state at the start of
every count, and the divider counts N from there. A behavioural model of the chain shows the first
fb edge 0 or 1 output period after the release, then N periods, at every N from 8 to 16 and every
phase of the CML cell.

The output stages hold their state only while their clock is low, so the hold must begin and end
while q1 is low. The divider therefore takes restart on the falling edge of q1 in its own kit flop,
whose inverted output (buffered by a buf_2 for the twelve gates) is `restart_b`; the release follows
the falling edge of q1 by a flop delay, within the low phase of one output period (625 ps at
1.6 GHz). The series NMOS is twice the width of the device above it, so the rising edge of a cell's
output is only a little slower; at typical the first cell's modulus loop went from 46% to 47.7% of
its period.

The programme register and the divider's restart flop hold whatever Newton picks until their first
clock edge, as the DAC's bank does, so a deck that starts the loop in lock sets their slave nodes
(`net5` and `net2` of `xrp0` to `xrp2`, `xrn16`, `xrrestart` and `xdivider.xrestart`) with `.ic`, as
benches/loop_retarget.sp does.

On the whole analog top (benches/loop_retarget.sp, typical) the counts after a restart are right,
but the first fb edge lands 2.96 ns after the reference edge; see the note on the first feedback edge
after a restart.

## Results

Bench `divider` (benches/divider.sp, run by benches/divider.py), schematic, with the output path's
cml_divide2, cml_to_cmos and bias_cell. The DCO stand-in drives the /2 at 2N x 100 MHz through 500 ohm
a side, and the /2 starts from a decided state (see the note on the start-up stall). Every N runs
for 64 ns in an ngspice process and a run folder of its own, three side by side (until commit
a862fbb one process ran every N in turn), and the bench counts the feedback periods that start
after 4 ns and after the run's first feedback edge, four of them at every N.
The first-cell modulus loop is the longest delay from the clock edge that starts a first-cell period
to the swallow request at the CML cell (wb), as a share of 1.25 ns, the first-cell period at
1.6 GHz; the budget is 80% at the slow corner.

| Corner | count_errors | periods counted per N | fb high time, min | first-cell modulus loop | CPU |
|---|---|---|---|---|---|
| typical | 0 | 4 | 3.65 ns (N = 11) | 46% | 2 min 23 s |
| slow | 0 | 4 | 3.65 ns (N = 11) | 64% | 2 min 19 s |
| fast | 0 | 4 | 3.65 ns (N = 11) | 34% | 2 min 40 s |

Runs: `signoff sim signoff/rufous_tick.toml divider --corner CORNER -j 1`, one for each corner.

With the restart input (commit 22fbe99, the bench holding restart low through a kit buffer) the
same runs gave count_errors 0 at every N and corner, the same fb high time of 3.65 ns, and a
first-cell modulus loop of 47.7%, 66.6% and 34.4% at typical, slow and fast, within the 80% budget
at slow. Each run took 10.5 to 12 minutes of wall time at about one core, with the machine's load
average near 9.5 on 8 cores; the deck prints no CPU time.

## fb driver

The retiming flop drove fb itself, with 44 ps edges at the detector's input, which put the
detector's zero in the loop early of the vdd/2 crossings (see the note on the loop's agreement with
the model). fb now leaves the divider through a buf_8, and the divider bench loads it with the
detector's buf_8 input buffer in place of an inverter. With it (commit 01a095f, bench divider at
each corner) count_errors stays 0 at every N and corner, over four periods each, and the fb high
time and the first-cell modulus loop are unchanged.
