# Divider: N = 13 counted 12 at the slow corner

With a stand-in CML-to-CMOS converter of our own (three minimum inverters behind a mirror-loaded
pair), the divider bench at the slow corner counted 12 instead of 13 clock periods in every
feedback period, while every other N was right. The first cell missed its swallow: its modin comes
back through the converter, the second cell's modulus flop and the level shifter, and that path
took longer than one first-cell output period (1.54 ns at N = 13). This is the late modulus of the
design review's fourth finding.

The real cml_to_cmos from the output path is much faster, and with it and the leaner TSPC cell the
same case counts 13. At the slow corner and N = 16 the path from the clock edge to the second
cell's modout now takes about 0.65 ns (0.11 ns CML cell, 0.39 ns converter, 0.15 ns TSPC flop),
about half of the 1.25 ns first-cell period, and the first cell samples its modin one whole output
period after the edge that launched it.

Runs: `signoff sim signoff/rufous_tick.toml divider --corner slow` with the stand-in (count_errors
= 2, N = 13) and with the output path's cells (N = 13 alone, count_errors = 0); edge times from a
probe copy of the slow deck at N = 16.
