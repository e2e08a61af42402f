# Integral too slow to pull in a code of frequency error

The first gains used `g_i = g_p^2 / 8` (4.1 MHz, 69 degrees). A discrete model of the loop with the
saturated slew and the held integral needed 56 to 75 cycles to settle within 20 ps from a preset one
code off, because the proportional path holds only 0.7 code before the detector saturates, and the
integral learns only between saturated cycles. In the first `loop_behavioural` run (0.3 code slow) the
phase error sat at 3 to 10 ps and `locked` had not risen after 64 cycles. With `g_i = g_p^2 / 4` and
`g_p` lowered from 0.165 to 0.151 the bandwidth stays at 4.0 MHz with 63 degrees, a one-code offset
settles in 36 to 53 cycles in the model, and the same run locked at cycle 55.
