# DCO: DAC step at the major carry

The carry deck of the dco bench found code 256 slower than code 255 (1.46311 against 1.46423 GHz
at the /2 output, band 5, typical). An operating-point deck of dco_dac alone showed bit 8 giving
1.7% less than bits 0 to 7 together plus one LSB, a step of -2.7 LSB at the carry.

The cause was the finger width. Bits 0 to 4 were single fingers of 0.3 to 4.8 um and the wider
bits used 9.6 um fingers, and in weak inversion the narrow-width shift of the threshold gives the
narrow devices more current per um. Widening the upper steering switches in step with their
current did not change it.

Every hv_nmos in the DAC (bias diode, base and bits) is now made of 0.3 um fingers, so the bits
scale by finger count. The same operating-point deck now gives +2.1 LSB at the 255 to 256 step,
so the DAC is monotonic with a DNL of about +1 LSB at the carry.
