# /2 tail headroom

The first cut of `cml_divide2` lifted the clock bias 0.3 V (6 kohm) above the mirror diode. At
typical the latch tail node then sat at 0.17 V, because the short clock pair needs 0.62 V of Vgs at
150 uA against 0.48 V for the long diode, so the tail source ran in triode and the swing fell to
0.25 V. The lift is now 9.5 kohm (0.47 V), which puts the tail at 0.30 V at typical and 0.26 V at
slow process, 1.71 V and -40 C. Seen in a separate deck of the /2 alone at typical, then in `output_path`
at every corner.
