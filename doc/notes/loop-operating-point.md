# Whole-top operating point and ring start

The first fit run of the loop bench put every analog block together in `rufous_tick_analog` and
asked ngspice for an operating point. It failed at typical: gmin stepping, source stepping and the
transient fallback all stopped with "timestep too small", and a plain `op` had not finished after
300 s. The same deck with `.option rshunt=1e10` converged in 14 s. We have not traced which nodes
need it. A 10 GOhm path from every node to ground draws at most 0.2 nA, far below any bias
current of the design, so the loop benches keep it.

With the operating point found, the differential ring sat exactly at its balanced point and did
not start, and a first try with `uic` and ramped supplies did not start it either (the /2 gave two
edges and stopped). The loop bench now starts the ring from preset voltages, an `.ic` that holds
the DCO outputs 0.3 V apart during the operating point, and the ring runs from the first
nanosecond.
