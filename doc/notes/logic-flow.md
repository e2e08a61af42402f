# The logic's flow runs far past its budget

`make flow` takes the logic through the stock OpenROAD flow at ihp-sg13g2 and then times the routed
result itself at the slow and fast corners. The budget is 15 core-minutes. On the logic before the
first timing repairs of the sequencer and the output clock's domain
the flow had used 80 core-minutes when it was stopped, 60% of the way through the detailed router's
first pass, so no routed figure exists yet.

| Step (one thread) | CPU |
|---|---|
| synthesis | 2.9 min |
| floorplan and power grid | 0.3 min |
| placement | 4.1 min |
| clock tree and hold repair | 0.7 min |
| global route, of which pin access 13.1 min | 15.4 min |
| detailed route: pin access | 14.3 min |
| detailed route: first pass to 60% (4,864 violations open) | 43 min |

Synthesis gives 37,443 cells (0.42 mm² of cells, 1,426 flops). Placed at 50% utilisation the core
needs a die of 0.96 mm on a side, and the ref_in tree has 1,568 sinks.

## Cause

The logic is several times larger than the flow's budget assumed. Most of it is wide products
written at the width of their result: the sequencer's 48-bit numerators (`distance x gain_span x
64`, `retarget_n x x_now`), its 32-bit denominators, the drift and move-slope products, and the
filter's four 35-bit `code_word` products and its 27-bit `ki x d2` and `kp x d2`. Each is a full
array multiplier, although the sequencer uses each one in a single state. Yosys alone maps the RTL
into 22,465 cells, and the flow's synthesis adds fast adders and buffers on top. Pin access and
detailed routing grow with the number of instances, and on this kit they take most of the time.

The same chains set the timing. After the clock tree, with placement parasitics and the 5% derate,
the worst paths all start at the detector sample (`u_loop.sample[4]`):

| Corner | Setup | Failing | Hold | Worst path |
|---|---|---|---|---|
| slow | -18.74 ns | 364 | 0.255 ns | sample to `reg_rdata[3]`, and -17.37 ns to `code[8]` against the next rising edge with 0.4 ns of output delay |
| fast | -6.52 ns | 44 | 0.097 ns | the same paths, -5.02 ns to `code[8]` |

The note on the logic's timing at slow traces these paths through the filter and the sequencer.

Power follows the size. At typical after the tree, with OpenSTA's default activity on every input
and the SDC's clocks, the logic draws 64.7 mW (38,840 cells, 0.436 mm²), where the architecture's
power budget gives it 1 mW.

## Fix

The RTL must shrink. Narrow each product to the widths of its operands, share one multiplier among
the sequencer's states, or form the products a few bits a cycle as the dividers already do. The
filter's path to band and code must also leave the half cycle, as the timing note describes. The
flow needs no change for this, and its run time should be measured again afterwards.

## Two traps met on the way

The clock tree builder crashed on the ripple counters' generated clocks, whose sources are register
outputs. The flow therefore builds trees for `ref_in` and `count_clk` only (`-clk_nets`), which is
all that needs one, because each ripple net drives a single stage.

The floorplan adds tie cells named after the flop they feed, such as `u_watchdog.lost$_DFF_PP0__83`,
so the SDC's register lookup `u_watchdog.lost$*` found two cells when the SDC was read again after
the tree, and the flow stopped. The lookup now keeps flops only (`-filter "ref_name =~ sg13g2_df*"`),
which let the run above go on.
