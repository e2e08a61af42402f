# Divider bench: no operating point

The first divider bench failed before any transient: ngspice gave "Transient op failed, timestep too
small" after gmin and source stepping. The CML latches and the TSPC flops have no unique DC state
with the clocks held, so the solver wandered. The bench now ramps vdd, vdd_cml and the 50 uA bias from
zero over 1 ns and starts the DCO clock at 1.5 ns, so the operating point is the trivial one at zero
supply and the chain powers up as it would on silicon.

Run: `signoff sim signoff/rufous_tick.toml divider --corner typical`, first version of
benches/divider.py.
