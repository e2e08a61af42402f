# DCO: DAC step at the major carry

The carry deck of the dco bench found code 256 slower than code 255 (1.46311 against 1.46423 GHz
at the /2 output, band 5, typical). An operating-point deck of dco_dac alone showed bit 8 giving
1.7% less than bits 0 to 7 together plus one LSB, a step of -2.7 LSB at the carry.

## Finger width

The first cause was the finger width. Bits 0 to 4 were single fingers of 0.3 to 4.8 um and the
wider bits used 9.6 um fingers, and in weak inversion the narrow-width shift of the threshold gives
the narrow devices more current per um. Widening the upper steering switches in step with their
current did not change it.

Every hv_nmos in the DAC (bias diode, base and bits) is now made of 0.3 um fingers, so the bits
scale by finger count. The same operating-point deck then gave +2.1 LSB at the 255 to 256 step
(2.14, 2.00 and 2.17 LSB at typical, slow and fast in the dco bench), so the DAC was monotonic but
still outside 0.5 to 1.5 LSB.

## Drain voltage

The rest came from the sources' drain voltage. Each source drained straight into its steering
pair, so its drain sat at vdd less the switch's VGS, and that VGS follows the current density of
the switch. Bits 0 to 5 all had 0.5 um switches, so the drains ran from 0.61 V (bit 5) to 0.75 V
(bit 0), and bit 8's switch put its drain at 0.65 V. The 1 um hv_nmos in weak inversion changes its
current by about 0.3% for 10 mV of drain voltage, so the per-unit currents spread by 4.5% (85.1 nA
in bit 0 against 81.3 nA in bit 5). Bits 5 to 7, which carry most of the 255 codes, ran lowest.

| Bit | 0 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|
| drain at code 255 (V) | 0.751 | 0.649 | 0.613 | 0.624 | 0.636 | 0.659 (dumped) |
| nA a unit | 84.9 | 82.3 | 81.3 | 81.6 | 81.9 | 82.5 |

Operating point of benches/dco_dac.sp, typical, first netlist with 0.3 um fingers.

Each source now drains into an sg13_hv_nmos cascode with its gate on vdd, made of one 0.3 um by
0.45 um finger a unit, so every cascode runs at the same current density and holds every source
drain at the same voltage (0.48 V at typical, 0.44 V at slow, 0.55 V at fast). The steering
switches are then free to be sized for the code path (see the carry-kick note). The cascode leaves
at least 117 mV across itself at slow and 135 mV at fast, from the operating-point deck at code
511.

## Figures

Step at each carry in LSB, the LSB being the mean step from code 0 to 511, from operating-point
runs of benches/dco_dac.sp by hand. The dco bench gives the same figures for the three major
carries of the design that was kept (1.02, 1.07, 1.02 at typical, 1.04, 1.08, 1.03 at slow and 1.01,
1.06, 1.01 at fast).

| Design | Corner | 31 to 32 | 127 to 128 | 255 to 256 | 383 to 384 |
|---|---|---|---|---|---|
| 0.3 um fingers, no cascode | typical | 0.41 | 1.12 | 2.14 | 1.10 |
| cascode, switches as before | typical | 0.98 | 1.01 | 1.05 | 1.01 |
| cascode, switches sized with current, kept | typical | 0.99 | 1.02 | 1.07 | 1.02 |
| | slow | 1.00 | 1.04 | 1.08 | 1.03 |
| | fast | 0.98 | 1.01 | 1.06 | 1.01 |
| | slow process, -40 C | 1.00 | 1.04 | 1.09 | 1.04 |
| | fast process, 125 C, 1.14 V and 1.71 V | 0.98 | 1.02 | 1.09 | 1.02 |

At the last crossing the cascode keeps only 95 mV across itself (bit 5), so that is where the
matching would go first.

The cascodes take the drain voltage of the sources down by about 0.15 V, which lowers the DAC's
full scale by 5.4% against the base. The base was cut from 800 to 760 units to keep the span of a
band, and with it the fine gain.
