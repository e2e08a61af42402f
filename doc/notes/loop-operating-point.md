# Whole-top operating point and ring start

The loop bench puts every analog block together in `rufous_tick_analog`, and its first fit run
asked ngspice for an operating point of the whole top. At typical it failed: gmin stepping, source
stepping and the transient fallback all stopped with "timestep too small", and a plain `op` had
not finished after 300 s.

Two things were needed. With `.option rshunt=1e10` the top with the first-cut cells converged in
14 s. With the later cells the operating point hung again, although the top without the detector
and the top without the divider each converged in about 12 s. Without the detector fb settled
at 1.2 V, so the interaction lies between the divider's output state and the detector's input
latches, which we have not traced further. A `.nodeset v(fb)=0` gave the whole top an operating
point in 20 s. A 10 GOhm path from every node to
ground draws at most 0.2 nA, far below any bias current of the design.

At the operating point the differential ring is balanced, and a noiseless transient never leaves
that point. Holding the DCO outputs apart with `.ic` made the operating point fail, and `uic` with
ramped supplies left the ring stuck near 1.75 V. The top therefore brings the DCO outputs out as
ports `dco_p` and `dco_n`, and the bench kicks `dco_p` with a 200 uA, 50 ps current pulse, as the
DCO bench does.
