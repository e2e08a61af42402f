# Divider: CML cell frozen by a wrong modulus-loop polarity

The first CML 2/3 cell never toggled: its output sat at one level with the clock running. The q
master sampled q or e, where the cell needs not q or e, so the flop latched its own state. The
emitter-coupled OR now takes the complementary slave output (outn) against vref, and the cell divides
by 2 and, with modin and p high, by 3 at 1.6 GHz input.

Run: separate deck of divider_cml_cell alone at tt, 27 C, clkp/clkn at 1.6 GHz (output periods 1.25 ns
and 1.875 ns after the fix).
