# Detector: discharge current referenced to the bias cell, three attempts

In each generator the current that discharges r in the slow part of a compare is the nand2 pull-down
less the keepers, I_C = I_N2 - I_CP. Neither is referenced, so 2g at one code moves with the drive
of NMOS against PMOS: at code 7 it is 6.29 at typical and 5.26 at fast (16% lower), at code 6 5.64
against 4.71 (see "Detector: keeper bank of switched C-PMOS width"). The design review (Review of
the changes after the first loop) asks for that current to be referenced to the bias cell, with the
switched keeper current a large part of it. Three attempts were simulated and none is kept. The
circuit stays as it was.

## What the currents do over the corners

A DC run of the devices alone (t at 0.9 V, s at 0.32 V, r at 0.8 V, the balance of a settled
generator at typical) shows how far apart the two sides move.

| Current | Typical | Slow | Fast |
|---|---|---|---|
| nand2 stack, 2.6/0.3 um twice, t at 0.9 V | 294 uA | 185 uA | 432 uA |
| base C-PMOS, 1.4/0.13 um, s at 0.32 V | 87.6 uA | 51.3 uA | 154 uA |
| bias cell output (20/1 um hv PMOS) into a 2/1 um NMOS diode | 51.7 uA | 42.3 uA | 68.1 uA |

The keeper gains 76% from typical to fast, the nand2 stack 47% and the bias current 32%. A current
referenced to the bias cell therefore only helps if both sides of the difference follow it.

## Attempts

Every attempt adds a sixth 20/1 um output to bias_cell (ib_pd, 50 uA) that feeds an NMOS diode in
phase_detector (2/1 um, node bn), and a tail MN2C from bn under the nand2 stack of each generator,
so the pull-down of r is limited to a multiple of the bias current. Attempts A and C also mirror bn
into a PMOS diode (bp) and put a PMOS source from bp in series with the base C-PMOS and with every
keeper segment, sized for a 10% step a code. All runs are hand runs of the pd_gain deck's gain run
(five compares from -12 to +12 ps at 4 ns, Gear, 4 ps limit) on scratch copies of the subcircuits,
with the bias cell in the deck (schematic cells of commit c37387e changed as listed, estimated wire
loads, no layout).

| Attempt | Change | 2g at codes 0, 7, 15, typical | Fast | Result |
|---|---|---|---|---|
| A | tail 10/1 um (5 x ib_pd), nand2 stack 5.2/0.3 um, base keeper source 7.5/0.5 um (1.9 x ib_pd), segment sources 1.14 to 0.30/0.5 um, every C-PMOS 1.5 um, base C-PMOS 5 um, CR 60 fF, CT 7 fF | 1.49, 2.22, 3.38 | not run | 2g spans 2.3 to 1 and reaches 3.4, where typical needs 6.6 |
| B | present generator and bank, tail 12/1 um (6 x ib_pd) only | 3.12, 9.20, no output | not run | the late output never rises at code 15; 2.11 ns resolve at code 7 |
| C | A with the PMOS diode 12/0.5 um and every PMOS source three times as wide, base C-PMOS 8 um, segments 2 um | 1.67, 3.46, no output | 1.34, 2.76 | 2g 20% lower at fast than at typical; the late output never rises at code 15; at slow, code 7, the outputs come 2.2 ns after the later input |

A tail alone (B) leaves I_C the difference of a referenced tail and a PMOS keeper that gains 76% at
fast, so the top codes run out of net current and the late generator hangs, and the gain at code 7
already rises 46% over the present circuit at typical.

With the keepers behind PMOS sources (A), the base keeper carried 72 uA in DC against the 97 uA it
was sized for. Its source had only 0.2 V across it at about 0.3 V of overdrive, so the C-PMOS set
the current, which still fell from 80 to 28 uA as s rose from 0.2 to 0.6 V. With both generators' r
discharged by the tail and only the late one's keepers on, 2g is about (I_T + I_K) / (I_T - I_K), so
the measured 2g puts the keepers at 20% to 54% of the tail within a compare, where their DC currents
add up to 34% to 100% of it. Wider sources (C) raise 2g by 12% to 56%, but the top code's DC keeper
current then exceeds the tail, so the late generator hangs once s has settled.

The cause is the same in A and C. The gain comes from the difference between the keeper current of
the generator whose t has fallen (s near 0.3 V) and that of the other one (s at its idle 0.54 V), a
swing of only 0.24 V on s. A referenced source caps the keeper current in both states, so the C-PMOS
must be nearly off at 0.54 V, which leaves it short of the referenced current at 0.3 V while s is
still settling. The keeper's share of I_C is then set by the follower and t's balance, which are not
referenced, and 2g at fast still lies 20% under typical.

## Shortfall

The design review's fix, a discharge current referenced to the bias cell, is not met. The present
circuit remains the best: 2g at one code is 16% lower at fast than at typical, and the corners use
codes 6, 7 and 10 of the pd_gain bench's calibration with at least 5 codes to spare at each end. A
referenced keeper would need a switch for the keeper current that is driven by t with a threshold
well inside t's swing, or a wider swing on s, which a lower balance of t can give once a tail
carries the pull-down.

The offset with mismatch (pd_offset), the codes left at slow and fast and the saturated resolve time
were not run for any attempt, because each already misses the keeper range at typical. Only codes
0, 7 and 15 were run at typical, codes 0 and 7 at fast for C, and code 7 at slow for C.
