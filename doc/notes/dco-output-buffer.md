# DCO: ring swing and the /2

With the ring's last stage driving cml_divide2 directly, the /2 output crossed zero several
times in each DCO period at the low bands, and at band 0 it ran 1:1 with the DCO (sweep of the dco
bench and a separate deck at band 0, code 0, typical). The ring's outputs swung about 0.16 V on each
side, half of the replica's DC swing, because the stages never settle within a half period.
Twice the stage current with twice the load capacitance did not change the ratio.

A fifth dco_stage, with its band capacitor switched off, now buffers the ring into the /2. Its
output node carries only the /2's input, so it swings close to the full CML level, and the /2
divides cleanly in every band.
