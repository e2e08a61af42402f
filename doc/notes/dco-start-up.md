# DCO: bench start-up and kit resistor body

The ring is balanced, so ngspice's operating point leaves it at its metastable point and a
noiseless transient never starts. The bench injects a 200 uA, 50 ps current pulse into outp
right after time zero. Starting with .ic on the outputs made the transient's operating point
fail instead.

The rppd symbol's default body is the net sub!, which is local to the subcircuit in the
netlist, so the first replica netlist left it floating and the operating point failed with a
singular matrix. The resistor's body is now vss.
