# Detector: generator with keepers gated from a follower on t

Each generator is the SR latch of "A Linear High Gain Time Difference Amplifier Using Feedback Gain
Control" (section III). The buffer takes t and drives s, and both the B-PMOS on t and the C-PMOS on
r take their gate from s. We use an NMOS source follower for that buffer, with a long-channel NMOS
load of about 15 uA and 10 fF on s. Its gain is below one, so the loop t, s, B-PMOS has one gain
stage and two poles, and the follower with its load on s is the slower of the two.

When in1 rises, t falls through nand1 and s follows it down some 0.55 V lower, which turns the
B-PMOS harder on until it holds t at its balance near 0.8 V. When in2 arrives, r falls at first
through nand2 with t still high, then slowly once t sits at the balance, because the C-PMOS fights
the pull-down. The later in2 comes, the less r has fallen before the slow part starts, so the output
time grows with the input time. The slope is set by the net current on r in the slow part, which
is why the C-PMOS width sets the gain. Note that s sits at about 0.54 V between compares, so both
keepers conduct while the inputs are low. That is harmless because the input pull-ups then hold t
and r at vdd.

| Device | Size | Reason |
|---|---|---|
| MN1A, MN1B (nand1 stack) | 1.40 / 0.3 um, 4 fingers | slow enough fall of t for s to follow, long for matching |
| MKB (B-PMOS) | 4 / 0.13 um | balance of t near 0.8 V, so MN2B still conducts |
| MKC (base C-PMOS) | 1.4 / 0.13 um | 2g at code 0 |
| MN2A, MN2B (nand2 stack) | 2.6 / 0.3 um, 4 fingers | pull-down of r, long for matching |
| MP2B | 0.15 um | keeps the feedback pull-up from restoring r while t is low |
| CT, CR, CS | 14, 80, 10 fF | fall of t, saturated resolve time, slow pole on s |

## Attempts

All attempts below were hand runs of one mirrored pair of generators behind the kit's input buffers
at typical, with the earlier 0.13 um nand stacks (input times from -40 ps to +40 ps in 8 ps steps, 4 ns period), before the pair went into
the detector.

| Buffer t to s | Result |
|---|---|
| two inverters, weak second stage, 40 fF on s | t fell to 0 V before s moved. Near zero input the latch resolved before the keepers turned on (s stayed above 1.18 V), so 2g did not change between codes 0 and 8, and between 16 and 24 ps it jumped to about 50. |
| two inverters, fast, 10 fF on t and 30 fF on s | t and s rang between 0.1 V and 0.95 V with a period of about 0.4 ns, and neither output resolved within 1.3 ns, at codes 0 and 15. |
| two inverters, 20 to 60 fF on s, B-PMOS 2 to 4 um | One large swing instead of a balance: t went from 0.04 V back to 1.0 V over 0.5 ns while s fell to 0.04 V. 2g was 0.75 at code 0 and 2.5 at code 15, and with wider C-PMOS the late generator hung. |
| PMOS source follower | Its level shift held s at 0.67 V with t at 0 V, so the B-PMOS was too weak, t stayed at 0 V and the late generator hung. |
| NMOS source follower | t settled at its balance without ringing, 2g was flat within 6% over +-40 ps, and the C-PMOS width set 2g. |

The two-inverter buffer has a loop gain near 100, and making its second stage the dominant pole
enough for that gain leaves s far too slow to catch t. The follower lowers the loop gain instead.

With the follower, a sweep of the total C-PMOS width (B-PMOS 4 um, 80 fF on r, hand pair at typical,
+-8 ps) gave the curve that the bank was sized from. With 120 fF on r the late generator hung at 8 um.

| C-PMOS width | 0.15 um | 1 um | 2 um | 3 um | 4 um | 5 um | 6 um | 7 um |
|---|---|---|---|---|---|---|---|---|
| 2g | 2.5 | 2.9 | 3.5 | 4.4 | 5.8 | 8.0 | 12.3 | 22.4 |

## Settling of t and s

A hand run of the pd_gain deck at typical and code 7 (10 ns period, fb 2 ns after ref) probed the
early generator while it waited for its second input. After in1 rose, t fell to 0.66 V at 0.36 ns,
came back with a single 8 mV overshoot at 0.82 ns, and sat at its balance of 0.91 V, within 10 mV
of it from 0.69 ns after the edge. s fell to 0.31 V at 0.65 ns and rose without overshoot to
0.32 V, within 10 mV from 0.72 ns. Neither node rings through the rest of the 2 ns wait.
