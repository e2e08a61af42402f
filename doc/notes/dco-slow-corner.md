# DCO: /2 lost at the slow corner

At the slow corner (ss, 1.14 V and 1.71 V, 125 C) the dco bench's sweep found the /2 output
crossing zero several times in each DCO period in every band, so no band could be measured and
the bench stopped. A separate deck of one DCO with its /2 at the slow corner, band 0, code 0, shows
the DCO itself running (1.26 GHz, 0.63 GHz after /2), but the replica holds its drain at
1.50 V against a 1.71 V supply, a swing of only 0.21 V, and the buffer gives 0.15 V on each side.
cml_divide2 was designed for 0.3 V and free-runs near 3 GHz with this input.

The swing reference is the rppd resistor times a weak-inversion copy of the bias current, and
both fall at the slow corner. Not fixed yet. The next cut should hold the swing near 0.4 V there,
for example with a larger resistor and a reference current taken from a strong-inversion mirror,
and give the buffer its own cell with about 1.5 times the load resistance of a ring stage.
