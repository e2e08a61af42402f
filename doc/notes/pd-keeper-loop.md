# Detector: buffered keeper loop oscillated

The first generator followed the paper's form, with both keepers gated from s, the output of a
non-inverting buffer on t. In the hand sweep of one generator (tin = 100 ps, B-PMOS 4 um, 40 fF on s)
t and s never settled: the loop t, buffer, s, B-PMOS, t is negative feedback with three poles and a
gain near 20, so it rang between 0.1 V and 0.9 V for the whole high phase and the output never
resolved. With a weaker B-PMOS the balance sat so low that nand2's own pull-up held r high and the
late generator hung.

The fix gates both keepers from t itself: the B-PMOS is a diode on t, so the balance is a plain DC
point, and the C-PMOS on r takes its gate from t as well. After that the same sweep resolved at every
input time, up to 300 ps.

This fix is superseded. The generator gates both keepers from s again, now through an NMOS follower
whose gain is below one, so the loop settles (see "Detector: generator with keepers gated from a
follower on t").
