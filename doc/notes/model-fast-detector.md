# Detector fit stopped at fast, keeper code 15

In bench `model` at fast (ff, -40 C, 1.26 V), the detector deck (`model_pd.sp`, 81 compares of
4 ns from -60 ps in 1.5 ps steps) stopped at keeper code 15 with "timestep too small" at node
`xdut.ya`, at 263.03 ns. That is compare 65 (fb 37.5 ps after ref, deep in saturation), at the
corner where ref_src starts to rise and the latches begin to reset. A hand run of the same deck
stopped at the same time and node with `method=trap`, with `method=gear` and with `itl4=40`, so
it is neither trapezoidal ringing nor a Newton iteration limit. A run of compares 60 to 69 alone,
which puts the same inputs at other absolute times, did not stop.

The circuit is quiet at that moment. Generator a has resolved, ya sits at vdd, t is back at vdd
and s at 0.58 V, so the whole keeper bank conducts and holds r at 0.175 V against the nand2 pull-down
until the inputs fall. That is a real state of the generator at fast and code 15 (r never reaches
ground in a saturated compare), but it is a static one and the output is already resolved, so it
is not what stops the run.

With `.option rshunt=1e12` (1 Tohm from every node to ground, 1 pA at 1 V) the same deck runs to its
end, and the flips it reads over the 65 compares that both runs share are exactly those of the run
that stopped (up0, dn0, up3 and dn3 at the same compares). The stop therefore comes from a matrix
that is singular or nearly so at that breakpoint, not from the circuit. Which node lacks a path
there was not traced.

Fixed in the deck: `model_pd.sp` carries `rshunt=1e12`. The circuit is unchanged. The pd_gain
bench's deck does not carry the shunt.
