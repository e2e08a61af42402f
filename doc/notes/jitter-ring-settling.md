# DCO: the ring keeps speeding up for tens of nanoseconds

The reference copy of the jitter bench's kick run holds band 5 and code 397 from its first clock
edge and is never disturbed. Its frequency, counted over 4 ns windows, keeps rising long after the
ring has reached its full swing (typical, schematic, `build/signoff/jitter-typical`):

| Window start | Ring frequency |
|---|---|
| 3 ns | 3.1882 GHz |
| 7 ns | 3.2060 GHz |
| 11 ns | 3.2120 GHz |
| 19 ns | 3.2166 GHz |
| 27 ns | 3.2183 GHz |
| 39 ns | 3.2190 GHz |

The ring is 1% faster at 40 ns than at 3 ns, and still 0.5% faster than in the window from 4 to
10 ns where the held-code runs read it. Most of the change has a time constant of about 5 ns, with
a slower tail. The amplitude is settled by 4 ns, so this is a bias node (the DAC's vtail, the
replica's vpl or the bias cell) moving from the balanced operating point to its average in
oscillation.

A bench that reads the DCO a few nanoseconds after start (the dco bench's sweep settles for 3 ns)
will place the lock point about 0.5% low. That is the size of the offset that the transistor loop
run shows between its fit and the running DCO, but whether the loop bench's fit reads the ring
that early has not been checked here. Not fixed: the jitter bench only notes it, because the noise estimate hardly depends on it.

## Cause

The creep is the code path's slow tail, not a bias node settling from the operating point. The
operating point leaves every flip-flop of the register bank at 0, so the deck ran at code 0 until
its first clock edge loaded code 397, and a code step keeps creeping for tens of ns (see the code
path note, where a bank that starts at its code runs flat within 0.01% from 2 ns on). The jitter
and dco benches now run the DCO without its register bank (benches/dco_held.sp), its DAC holding
the code from the operating point on, so the held-code runs read the settled ring and the kick run
settles at the frequency they found.
