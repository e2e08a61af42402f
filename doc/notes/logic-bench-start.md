# Behavioural loop started from code 0

The first `loop_behavioural` runs started with thousands of ps of phase error. XSPICE starts every
digital node at 0, and the logic's outputs reach the bridges only after the d_cosim delay, so the
divider saw N = 8 for the first 200 ps, and the bank captured code 0 on the first reference edge at
22 ps and held it for a whole cycle, 15% slow. The reference now starts at 10 ns, so the bank, whose d_dff
start from the preset bits (`ic`), keeps the presets until the logic shows them, and the DCO's phase
integrator starts at 2 ns. After that the run
started at 70.8 ps as intended.
