# Detector: C-PMOS width does not set the gain

In the working generator the C-PMOS width barely moves the gain. A hand sweep of one mirrored pair
(B-PMOS 12 um, 20 fF on t, 60 fF on r) gave 2g = 6.4, 6.1 and 5.8 at 8 ps input for C-PMOS widths of
0, 2 and 4 um, while the saturated output time grew from 1.16 ns to 2.1 ns. The gain comes from how
far t has fallen when the late input arrives, so it follows the t balance, which the B-PMOS sets:
8, 16 and 24 um gave 2g = 9.4, 4.7 and 3.1.

The keeper bank therefore switches B-PMOS width (a 6 um base plus 1, 2, 4 and 8 um), and the C-PMOS
stays a fixed 0.5 um. Code 0 has the highest gain.
