# DCO bias start-up against the bias wait

The bias cell has no enable, so it starts as the supplies rise. The DCO's DAC mirrors the cell's
ib_dco into the static diode (vsd), and the static tails of the four stages, the output stage and
the replica take their gate line (vstat) from that diode through the 10 kOhm and 33 pF filter.
After reset the logic shows its presets (band 0, code 256) and, in the run below, waited 264
reference cycles, eight times the filter's 0.33 us (360 cycles since), before band search loads band 4 at code 256 and, three cycles later,
opens the first coarse gate of 64 cycles. The question is whether vstat is within 1% of its final
value when that gate opens.

## The run

`make bias-startup` runs `benches/bias_startup.sp` twice at typical through
`benches/bias_startup.py`, both decks on the schematics with wire loads:

- The ramp run holds the DCO with its register bank, the bias cell, the /2 and the converter as the
  dco bench does. Both supplies rise together from 0 to full in 0.5 us, the reference runs from
  the start with its swing on vdd, and the register bank's data inputs come through kit buffers as
  in the analog top. The ring is kicked once at the ramp's end.
- The settled run is the same deck with the supplies at full value from its operating point and the
  bank started in band 4 at code 256 (`.ic` on the bank's outputs). It runs 1.5 us, and the final
  value of each line is its mean over the last 0.5 us.

The driver reads the bias wait, the settling cycles and the gate length from
`rtl/rufous_sequencer.sv`, and places the events on the reference's falling edges as the logic
does. Counting from the first falling edge after the release, band 4 reaches the logic's output on
edge 270 and the gate opens on edge 274 and closes on edge 338. These edge numbers agree with the
logic model's trace of the bias_wait case (band search from 2715 ns, band 4 from 2755 ns). The run
goes to the end of the first band count.

| Event | Time (us) |
|---|---|
| supplies full | 0.5 |
| reset released (next rising reference edge) | 0.5025 |
| band 4, code 256 at the bank's input | 3.1977 |
| gate opens | 3.2375 |
| gate closes, run ends | 3.8775, 3.88 |

Both decks use trap at 8 ps steps and `.option klu`, with no node shunt and no start values. The
operating point at zero supplies reports a singular matrix at one internal gate node and is then
found by ngspice's own gmin stepping.

## Results

Run of `make bias-startup` on commit 992dd18 (typical, schematic). The deviation is (value -
final) / final, read at one 1 ns sample.

| Line | Final (V) | At the gate's opening | At the run's end | Swing in the settled run (V) |
|---|---|---|---|---|
| vstat | 0.480207 | -0.226% | -0.052% | 0.48019 to 0.48023 |
| vsd | 0.480215 | -0.051% | -0.011% | 0.48021 to 0.48022 |
| vtail | 0.436964 | -0.042% | +0.132% | 0.4363 to 0.4375 |
| vcas | 0.895182 | -0.135% | +0.365% | 0.8915 to 0.8985 |
| vpl | 0.934121 | +0.199% | +0.036% | 0.9338 to 0.9347 |
| vpc | 0.838878 | -0.001% | +0.003% | 0.83885 to 0.83891 |
| ib_dco (ibias) | 0.643358 | +0.000% | -0.001% | 0.64335 to 0.64336 |
| bias cell gate (pg) | 0.755875 | -0.001% | -0.005% | 0.75584 to 0.75590 |

The static line is 0.226% below its final value when the first band count opens, so the wait meets
the 1% aim. vstat stays within 1% from 2.568 us on, 2.07 us after the release, which leaves 0.67 us
(67 cycles) of the wait spare. vtail and vcas carry the ring's ripple (about ±0.4% on vcas in the
settled run), so their single samples say no more than that they are within it.

The ring runs at 2.3597 GHz through the gate against 2.3668 GHz over the settled run's last
0.5 us, 0.30% slow. Over the same stretch after the band load (35 to 675 ns) the settled run reads
2.3658 GHz, and against that the counted ring is 0.26% slow (a reading of the same run's files with
the driver's `ring_frequency`). The settled run's own frequency creeps up by 0.07% over its
1.5 us, while its bias lines stay flat within 0.02 mV in the mean, so that creep is not the bias;
its cause was not traced. The first band count only decides a band bit against a target between
bands 18% apart, and the fine counts that fill the table come several counts later, on a line that
has settled further, so 0.3% at the first count does not move the search.

The two runs took 8721 s of CPU together, about 97 minutes of wall time for the ramp run and 48 for
the settled run, side by side.

## The static line's time constant

The static line settles with a time constant of about 0.45 us, not the filter's 0.33 us (a fit of
ln|deviation| from 1.2 to 3.2 us of the ramp run gives 0.452 us for vstat and 0.449 us for vsd).
The filter is not fed from a stiff source. The static diode (XM52 in `dco_dac`) has a gm of
342 uS at its 42 uA (operating point of the settled deck, hand run), so its 2.9 kOhm sits in series
with the filter's 10 kOhm, and the gates of the static tails add to the 33 pF. vsd itself therefore
moves with the charge that the capacitor draws (29.6% low at the ramp's end, 7.6% low 0.5 us later).
With the old 100 kOhm and 3.3 pF the diode's resistance was 3% of the filter's and did not show.

The sequencer's `STATIC_LINE_TAU_NS` was 330, so its 264 cycles were about six of the real time
constants, not eight. The wait was enough at typical, with the margin above. After this run the
sequencer takes the measured 450 ns, so the wait is now 360 cycles (3.6 us), eight real time
constants; the run was not repeated with the longer wait, which only adds settling time. The line's time constant at slow and fast, and a release of reset before
vdd_cml is up, were not run.

## Time step

The step was chosen on short pieces of the settled deck (40 ns, band 4, code 256, the ring's
frequency from 25 to 40 ns; hand runs of the deck of commit 80a4abb, which is the run's deck):

| Step (ps) | Frequency (GHz) | Against 2.5 ps |
|---|---|---|
| 20 | 2.35069 | -0.72% |
| 10 | 2.36345 | -0.18% |
| 8 | 2.36505 | -0.11% |
| 5 | 2.36685 | -0.04% |
| 2.5 | 2.36773 | |

The 8 ps figure is the settled run's own reading over the same window. The error falls as the
square of the step, which puts the exact value near 2.3680 GHz, so 10 ps sits at 0.19% and 8 ps at
0.12%. The run uses 8 ps to keep clear of the 0.2% aim.

## On the present bias cell

The bias cell has since taken 8.3 pF on its mirror gate, with an hv pull-down for start-up, and
the wait is 360 cycles. One hand run of the driver on a clone of commit 1640b05 (typical,
schematic), with its step raised from 8 to 20 ps to fit the time left, stopped at 1.33 us, while
the supplies were still rising, on "timestep too small" at the DCO output stage's npn
(xdco.xbuf.xq2). It was not repeated at 8 ps, so whether the coarser step or the cell caused the
stop is not known, and the run on the present cell is still open.
