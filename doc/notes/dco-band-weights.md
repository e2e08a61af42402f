# DCO: band weights

Three band bits that each switch a load capacitor can't give eight geometric steps. The
capacitances add, so the best three weights still leave one step of 27% next to one of 9%
(checked by a grid search over the weights), and a 27% step leaves a gap against bands that
tune 28%.

We now split the bits by what they scale. band2 switches the load capacitor in every stage, and
band0 and band1 switch two diode segments beside the tail diode in dco_dac, which divide the
stage current by about 1.28 and 1.64. Each domain is still additive, but the frequency is the
product of the two, so the worst step drops to about 19% (dco bench, typical). The register bank drives the segment
switches and the capacitor switches from Q_N, so a bit at 0 adds load or segment and band 0 is
the slowest.
