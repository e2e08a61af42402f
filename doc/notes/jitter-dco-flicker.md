# Random jitter over the limit: DCO flicker

The jitter bench estimates 32.9 ps rms from 10 kHz to 50 MHz at 1.6 GHz (typical, schematic,
`build/signoff/jitter-typical`) against a limit of 10 ps. Nine tenths of the power is flicker
noise of the DCO upconverted into phase noise, which the 2 MHz tracking loop cannot remove above
its bandwidth. The current noise of a held stage (DAC and replica included) has its flicker corner
at 4 MHz with the stage at its crossing and at 100 to 160 MHz with it switched, far above the loop
bandwidth.

The largest part (26.7 ps) is the flicker of the DAC and swing replica, which moves the tail
current and the load gate of all four stages together. The held stage's noise rises from 19 to
97 pA/rtHz at 1 MHz as the stage switches, and the shared part is most of it when the stage is
fully switched. The stage's own devices add 16.4 ps and the white noise 9.3 ps. White noise alone
is near the limit, because the ring's swing is small: the node holds only 9.4 fC of charge swing
(43.8 fF differential at 0.215 V), so a kick of a given charge moves the phase a lot (Gamma rms 0.57).

The estimate is on the high side of its assumptions (every flicker source taken to push in the
direction of the stage's state, and the bias flicker common to all stages), but even without them
the white noise and the DAC's flicker leave no room under 10 ps. Taking the bias flicker as four
independent sources, one a stage, still gives 23.4 ps (same run).

Not fixed. The cells belong to the DCO design, and the changes that would help are there: larger
gate area in the DAC's output mirror and in the stage tail devices, a filter on vtail and vpl to
keep the bias flicker off the ring, and a larger ring swing or node charge for the white part.
