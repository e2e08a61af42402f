# Random jitter over the limit: DCO flicker

The jitter bench estimates 32.9 ps rms from 10 kHz to 50 MHz at 1.6 GHz (typical, schematic,
`build/signoff/jitter-typical`) against a limit of 10 ps. Nine tenths of the power is flicker
noise of the DCO upconverted into phase noise, which the 2 MHz tracking loop cannot remove above
its bandwidth. The current noise of a held stage (DAC and replica included) has its flicker corner
at 4 MHz with the stage at its crossing and at 100 to 160 MHz with it switched, far above the loop
bandwidth.

The largest part (26.7 ps) is the flicker of the DAC and swing replica, which moves the tail
current and the load gate of all four stages together. The held stage's noise rises from 19 to
97 pA/rtHz at 1 MHz as the stage switches, and the shared part is most of it when the stage is
fully switched. The stage's own devices add 16.4 ps and the white noise 9.3 ps. White noise alone
is near the limit, because the ring's swing is small: the node holds only 9.4 fC of charge swing
(43.8 fF differential at 0.215 V), so a kick of a given charge moves the phase a lot (Gamma rms 0.57).

The estimate is on the high side of its assumptions (every flicker source taken to push in the
direction of the stage's state, and the bias flicker common to all stages), but even without them
the white noise and the DAC's flicker leave no room under 10 ps. Taking the bias flicker as four
independent sources, one a stage, still gives 23.4 ps (same run).

Not fixed. The cells belong to the DCO design, and the changes that would help are there: larger
gate area in the DAC's output mirror and in the stage tail devices, a filter on vtail and vpl to
keep the bias flicker off the ring, and a larger ring swing or node charge for the white part.

## On the cascoded DAC

With the cascode on every DAC bit source, the jitter bench at typical (commit f97d167, schematic,
`signoff sim ... jitter --corner typical`) estimates 30.1 ps rms. The lock point is band 6, code 175,
at 564 ppm a code, and the ring holds 9.44 fC of charge swing (44.3 fF at 0.213 V, Gamma rms 0.58).

| Source | rms | Share of the power |
|---|---|---|
| DCO flicker, bias network (DAC, replica) | 22.5 ps | 55.8% |
| DCO flicker, stage devices | 17.2 ps | 32.7% |
| DCO white | 9.6 ps | 10.1% |
| Detector quantisation (8 ps LSB) | 3.2 ps | 1.1% |
| Modulator | 1.7 ps | 0.3% |
| Reference | 0.1 ps | 0.0% |

The bias network's flicker is 22.5 ps against 26.7 ps in the first run above, and the held
stage's flicker at 1 MHz still rises from 19 to 96 pA/rtHz as it switches. With the bias flicker
taken as independent in each stage the estimate is 23.0 ps. Not fixed, for the reasons above.

## On the held DCO

With the jitter bench's copies on the DCO without its register bank (jitter bench, typical,
schematic, commit 5c27908), the estimate is 29.2 ps rms: bias network flicker 21.0 ps, stage
flicker 17.7 ps, white 9.4 ps, detector 3.0 ps, modulator 1.7 ps.
The lock point is band 6, code 170, at 581 ppm a code, and the ring holds 9.35 fC of charge swing
(43.9 fF at 0.213 V, Gamma rms 0.57). The change against 30.1 ps is explained in the jitter budget
note. Not fixed.

## With the bias copies at their lines

The held stages of the noise deck used to sit on copies of vtail and vpl that gate leakage pulled
60 mV and 192 mV off their lines, which made the stage's own flicker look large and the bias part
too. With the copies at their lines and the figure taken by device and by line (jitter bench,
typical, schematic, commit 6aa8809), the estimate is 9.81 ps rms: white 6.99 ps, bias lines'
flicker 6.41 ps, stage loads 1.42 ps, stage tail 0.63 ps, sigma-delta 1.78 ps, detector 0.82 ps.
The stage's own devices are no longer a large part, and the bias lines' flicker and the white
noise set the figure. vtail and vpl partly cancel each other at the stage output, so filtering one of them
alone raises the bias part to 8.8 or 9.0 ps (`doc/notes/jitter-budget.md`).


## By the ring's pushing

Read through the ring's own frequency pushing instead of the held stage (jitter bench, typical,
schematic, commit aacda7e), the estimate on the DCO's second cut is 20.58 ps rms against the
specification's 10 ps: bias lines 19.73 ps, white 5.17 ps, stage loads 1.03 ps, detector 2.01 ps,
sigma-delta 1.60 ps. The held stage had read the lines at 5.75 ps, because at its static output the
replica cancels what a bias move does to it, while the moving ring's frequency follows the move
(`doc/notes/jitter-budget.md`, The bias lines by their pushing).

The cause is vpl. The ring moves by -7.59 GHz/V of vpl at the lock point (band 6, code 149), and
vpl alone gives 20.34 ps. The replica's load (xrep.xm2, 4 um by 0.26 um) puts its own flicker on
vpl one for one, because the replica's loop holds that load's current, and at 1 MHz it makes
388 Hz/rtHz of the ring's 564 Hz/rtHz. The replica's current sinks (xrep.xm5 and xrep.xm6) and
the bias cell's resistor and PMOS add most of the rest. The sinks are white to the band's end, so
most of their part lies above the loop's 4.3 MHz, where the loop removes nothing. vpl carries only 3 um by 3 um of cap_cmim and 20 fF.
The static line, filtered or not, is a small part (vstat alone 2.24 ps).

Not fixed in this work. The fixes are in the replica: a load with several times the gate area (its
flicker goes as one over the area), quieter sinks, and a filter on vpl inside the replica's loop
with its stability checked, or less pushing per volt of vpl. Each needs the dco bench's rows again.
