# DCO: swing replica settling

The first cut of dco_replica put a 600 fF MIM capacitor on vpl and hung the amplifier's 10 uA
sink (a wide hv_nmos in weak inversion, as it copies the DAC's unit bias) right on vpl. After a
code or band change vpl took about 2 ns to settle, and the ring frequency drifted for ten
cycles (separate deck of one DCO with its /2 at band 7, code 511, typical). That costs loop latency
and makes the sweep slots long.

The compensation capacitor is now 3 um by 3 um, the amplifier runs at 40 uA, and an lv_nmos
cascode hides the wide sink from vpl. The settling time constant dropped to about 0.9 ns.

A cascode gated from vtail then gave a swing that moved with the band (rep at 1.28 to 1.34 V
against a 1.5 V reference), because the two weak-inversion sinks saw different drain voltages.
Both sinks are now cascoded from the same bias, and rep sits within 40 mV of the reference.

The replica is now eight half stages wide, because its load's flicker reaches vpl one for one and
set most of the ring's bias noise (see the note on DCO flicker). The amplifier keeps its 47 uA, its
common-gate pair is four times wider, and the pair's gate comes through 25 kOhm and 8.3 pF. That
gate carries no code step, so the filter takes the reference branch's noise off rep without
slowing the loop. With eight times the load's gm on vpl the loop is faster, and a 32-code step
reaches 90% about 1.3 ns sooner than before (see the note on the code step).
