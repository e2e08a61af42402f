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

The fixes are in the replica, and the next section takes them.

## The replica's own noise

We split the bias lines' part of bench jitter by device: the bench's lines deck (every line weighted
by its pushing) with each device's part of `.noise`, run by hand on the bench's cells and pushing,
integrated through the bench's own loop transfer. On the cut as it stood (typical, band 6, code
149, schematic) the hand run reads 19.71 ps against the bench's 19.73 ps. The devices that set it:

| Device | Part, ps rms | At 1 MHz, Hz/rtHz | At 10 MHz, Hz/rtHz | How it reaches the ring |
|---|---|---|---|---|
| xrep.xm2, replica load | 12.19 | 388 | 138 | its flicker, on vpl one for one |
| xrep.xm5, reference sink | 6.75 | 161 | 152 | R1 carries it to ref, and rep follows ref |
| xbias.xrs, xm3, xm1, xm2, xm4 | 8.9 together | 136 to 64 | 89 to 39 | through ref and through the tails |
| xrep.xm6, xm9, xm11, xm12, amplifier sink and make-up | 6.5 together | 104 to 71 | 98 to 49 | into rep, over the load's gm and through M3's VSG |
| xdac.xm1, diode of the DAC | 3.85 | 95 | 84 | through the code line |
| xdac.xm3, xm4, xm5, code mirror | 3.3 together | 76 to 41 | 43 to 22 | through the code line |
| xdac.xm2, xm50, xm51, xm52, xr1, static path | 4.1 together | 72 to 45 | 9 to 3 | through the static line, filtered above 0.48 MHz |
| xrep.xm1, xm13, xm17, xm18, replica tails | 4.0 together | 72 to 36 | 51 to 20 | over the load's gm |

Only the load's flicker and the sinks scale with the replica. A tail current that moves by a
fraction moves the ring's frequency by about the same fraction once the replica has reset the
swing, so the DAC's and the bias cell's noise through the tails is tuning noise, and no replica
can take it out. What the replica adds on its own is its load, its reference branch and its
amplifier. We weighed each remedy with the same hand runs before touching the cells (ideal
capacitors and resistors in all but the last row):

| Change | Bias lines, ps rms |
|---|---|
| none | 19.71 |
| 20 pF from the amplifier's gate to vdd_cml | 16.75 |
| 10 pF from the bias cell's mirror gate (pg) to vdd_cml | 17.82 |
| replica four times wide and the 20 pF | 10.85 |
| replica four times wide, the 20 pF and the 10 pF | 9.75 |
| replica eight times wide, the 20 pF and the 10 pF | 8.43 |
| replica eight times wide, the gate through 100 kOhm and 3.3 pF, 5 pF on pg | 8.74 |
| the same and the DAC's static path four times wide | 8.64 |
| the same and the replica's common-gate pair four times wide | 8.15 |
| replica and pair as above, the gate through 25 kOhm and 8.3 pF, 10 pF on pg | 8.04 |
| the same without the capacitor on pg | 8.97 |
| the same with 8.3 pF on pg, the kit's rppd and cap_cmim (attempt 1 below) | 8.07 |

The gate of the amplifier takes no current and no code step moves it, so a filter there costs the
replica loop nothing, while a filter on vpl itself would sit in the code path. The time constant
is kept near the static line's 0.33 us, so the sequencer's bias wait covers it. The capacitor on
pg moves no current either, so no block's bias changes. The static path of the DAC was left alone,
because four times its current gave 0.1 ps. Without the capacitor on pg the row would miss.

What is left is the replica's load (4.3 ps at eight half stages, its flicker going as one over the
width) and the DAC's own code and static paths (about 5 ps together), which set the floor of this
route.

### Attempts

Every figure is from the schematic. Bench jitter and bench dco are `signoff sim` runs.

| Attempt (commit) | Change | Bench jitter, typical | Bench dco |
|---|---|---|---|
| 1 (adee5f1; dco bench on 084574d, whose only further change is the point decks' solver) | replica eight half stages wide (load 32 um, tails, segments and cascode eight times, four emitters), common-gate pair 32 um, amplifier gate through 25 kOhm and 8.3 pF, 8.3 pF on the bias cell's pg | 9.978 ps: bias lines 8.21, white 5.27, stage loads 1.02, detector 0.83, sigma-delta 1.60 (lock point band 6, code 159, 10.1 core-minutes) | every row met at three corners: code_margin 148.9, 64.4 and 56.6, carry_kick 2.41, 3.10 and 1.53 ps, out_min 0.501, 0.346 and 0.762 GHz, out_max 2.247, 1.647 and 3.160 GHz, band_overlap 29.8, 34.0 and 26.0% at typical, slow and fast |
| 2 (81dd6f4) | attempt 1 and an hv NMOS (16 um by 0.45 um) pulling the bias cell's pg down while st is high, because the capacitor on pg had slowed the cell's start-up | 9.978 ps, the same parts (10.9 core-minutes) | every row met at three corners with the same figures but the carry kick at fast, 1.50 ps |

Attempt 1 meets the specification's 10 ps by 0.02 ps, and attempt 2, which leaves the noise and
every operating point alone, is the one kept. The 7 ps stretch goal is missed.

The DCO draws 2.49 mW more at typical, 3.01 mW at slow and 5.40 mW at fast (the DCO note has the
table), which puts the loop near 13.3 mW at typical and 23.1 mW at fast against the 16 mW planned.
The bias lines now read 8.21 ps, of which vpl alone 10.09 ps, and at 1 MHz they give the ring
243 Hz/rtHz against 564. The detector's part fell from 2.01 to 0.83 ps because it is iterated on
the total. The white part rose from 5.17 to 5.27 ps, with Gamma rms 0.546 against 0.531 at the new
lock code (159 against 149). The capacitor on pg slowed the bias cell's start-up by 1.0 to 3.6 us
after the supply ramp, and attempt 2's pull-down on pg during start-up leaves 0.2 to 1.5 us (see
the note on the bias cell's start).
