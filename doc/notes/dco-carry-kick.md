# DCO: carry kick over the limit

The carry deck of the dco bench gives a kick of +1.15 ps for the 255 to 256 step and -7.06 ps for
the step back, against the specification's 5 ps (typical, band 5, /2 output at 1.493 GHz). The
phase of the stepping copy against the copy held at 255 shows what happens: for about 1.3 ns
after the up step the copy runs faster than its final frequency, and for about 2 ns after the
down step it runs slower, by a few tenths of a percent each time. By the next clock edge the
down step has given back the whole phase gained during the up step. The static DAC step at the
carry is +2.1 LSB in an operating-point deck of dco_dac alone, so the DAC is monotonic there, and
the excursion is a transient of the code path (flip-flop outputs, steering switches, summing
mirror and replica) that we have not yet traced.

The down-step figure does not depend on the frequency step of the held copies. The up-step
figure does, and the held copies were still settling from their own first clock edge at the
start of the window, which overstates f256 - f255 (1402 ppm from the window against about
1070 ppm from the end of the run).
