# Detector: keeper width does not set the gain, load on t does

The plan was to set the gain with the C-PMOS width. In the working generator that width barely
moves it: a hand sweep of one mirrored pair (B-PMOS 12 um, 20 fF on t, 60 fF on r) gave 2g = 6.4,
6.1 and 5.8 at 8 ps input for C-PMOS widths of 0, 2 and 4 um, while the saturated output time grew
from 1.16 ns to 2.1 ns.

Widening the B-PMOS diode seemed to work in the same sweep (8, 16 and 24 um gave 2g = 9.4, 4.7 and
3.1), so the first bank switched B-PMOS width behind series PMOS switches. In the whole detector
(hand run pd4, code 0 against code 15, fb 16 ps late) that bank moved the output difference only
from 128 ps to 106 ps. Doubling every step of the bank then lowered code 0 itself to 68 ps, although
no step was switched on. The gain follows the capacitance on t, and the B-PMOS sweep had worked
through the gate and drain capacitance that the wider diode adds, not through its current.

A first switched bank of 3.75, 7.5, 15 and 30 fF on a 40 fF base spanned 2g = 13 to 2.5 (hand
run pd4, fb 8 ps late), but its low end sat too close to the point where the gain runs away: code 2
already halved the gain of code 0, a step far over 20%.

The bank now switches cap_cmim steps of 2, 4, 8 and 16 fF onto t through PMOS switches, which pass t
over its whole swing, on a 46 fF base. In the same hand run code 0 gave 2g = 11 and code 15 gave
2g = 3.4. The B-PMOS diode stays a fixed 12 um and sets the balance of t.

The capacitor bank is superseded. With the keepers gated from a follower on t, the net current on r
sets the gain, and the bank now switches C-PMOS width (see "Detector: keeper bank of switched C-PMOS
width").
