# Divider bench: no operating point

The first divider bench failed before any transient: ngspice gave "Transient op failed, timestep too
small" after gmin and source stepping, with every node at NaN. Removing parts of the deck showed the
cause: the TSPC cells. A TSPC flop leaves nodes with no DC path (stage 3 while the clock is low, the
nodes between series devices), so the operating-point matrix is near singular.

Two workarounds were tried and dropped. Ramping every supply from zero gives a trivial operating
point, but the output path's bias cell then takes far longer than the run to start. Ramping vdd
alone left the CML /2 at its balanced operating point while its clock was held, and the npn models
stalled there ("Timestep too small ... trouble with xdiv2.xq1a", at N = 8 in one run and N = 9 in
another); gear integration and a nodeset did not help.

The bench now keeps both supplies steady, adds `rshunt=1e9` (1 Gohm from every node to ground, about
1 nA, far below any current in the divider) so the operating point converges, and clocks the DCO
stand-in from the first step so no latch is held at balance.

Runs: `signoff sim signoff/rufous_tick.toml divider --corner typical` with each bench version, and
hand copies of the typical deck with parts removed (operating point only).
