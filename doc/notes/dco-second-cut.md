# DCO: second cut for noise and drift

The second cut is back in the design. It was taken out once (commit be5a9c0) because the decks
that hold the DCO read it 7 to 9% slow through their global node shunt, and it came back with
those decks finding their operating points from start values instead (see the last section).

The second cut splits every stage tail into a static part and a code part. The static part comes
from the DAC's base source through its own PMOS mirror into a static diode (lv_nmos, 0.625 um by
1 um units), and from there through an rppd and cap_cmim filter (about 100 kOhm and 3.3 pF, corner
near 0.48 MHz) to the static tails of every stage and the replica. The nine DAC bits and an
always-on keep-alive of 8 units sum in a PMOS mirror that feeds a small code diode (0.15 um by
0.26 um units) at 3.1 times their current, and that diode drives the code tails directly, so no
filter sits in the code path. At code 511 in the top band the static part is 67% to 69% of a
stage's current (operating points at typical, static tails 439 uA against 198 uA of code tails
before the code part was raised by 6%).

The band bits 0 and 1 no longer switch segments of a tail diode, because a diode segment behind
the filter would take the filter's 0.3 us to settle after every band move. Each stage tail now has
a main group and three switched groups of static and code units (0.35, 0.8 and 0.25 of the main
group), each behind its own series switch at vss, the last one on when both bits are 1. The four
current levels then step by 1.35, 1.33 and 1.33. A segment that switches draws its gate charge from
vstat, which took 42 mV off vstat at a move from band 4 to band 7 (hand run, typical) and would have
needed microseconds to recover. Every segment therefore has a dummy of about 0.45 of its static
units whose source and drain sit on the segment's own band line, so it returns that charge. The
band lines come from inverters and a NOR gate in the DAC, strong enough to switch six stages in
about 100 ps. With the dummies the same band moves leave vstat within 0.3 mV.

The static tails are 1 um long, the loads 0.26 um (twice the minimum), and every stage tail and
the replica tail stand on an lv_nmos cascode whose gate (vcas, about 0.9 V) comes from an rppd
resistor and a long diode in the DAC. The summing mirror and the static mirror have PMOS cascodes
biased from a narrow PMOS diode (vpc). The loads of 8 um by 0.26 um needed the replica to pull vpl
about 0.1 V lower than before.

## Attempts

Every row below is from `signoff sim signoff/rufous_tick.toml dco --corner ...` on the schematics
with wire loads. Power is the DCO alone (vdd_cml and vdd of `dco_held`, operating point, typical,
band 6 code 175 unless said), which holds in CML because the tails do not switch.

| Attempt (commit) | Corner | out_min, out_max (GHz) | band_overlap worst (%) | code_margin | carry_kick (ps) | drift (codes, N = 8, N = 16) | drift_reserve |
|---|---|---|---|---|---|---|---|
| 1: split tails, filter, loads 16 um by 0.26 um (3a56c36) | slow | the /2 ran on its own in band 0 (0.69 of the ring's rate), so the bench stopped | | | | | |
| 1a: loads 8 um by 0.26 um (9243001) | typical | 0.464, 2.027 | -0.95 (bands 3 and 4) | 199 | 3.50 | 620, 678 | -478 |
| 1b: segments 0.4 and 0.9, band capacitor 7.5 um, 12% more current (fbe1f64) | typical | 0.542, 2.372 | 17.2 (3 and 4) | 178 | 3.17 | 649, 719 | -471 |
| 1b | slow | 0.365, 1.669 | 25.7 | 105 | 6.34 | 763 at N = 16 | -655 |
| 2: cascoded tails and mirrors, geometric segments (cf8dff3) | typical | 0.466, 2.071 | 26.8 | 204 | 3.60 | 425, 508 | -271 |
| 2 | slow | 0.323, 1.517 | 31.5 | no lock code for N = 16 | | | |
| 2b: 18% more current (48a0541) | typical | 0.526, 2.330 | 27.6 | 59 | 3.25 | 443, 538 | -445 |
| 2b | slow | 0.366, 1.712 | 32.3 | 155 | 6.79 | 364, 465 | -310 |
| 2b | fast | 0.801, 3.301 | 10.7 (3 and 4) | no lock code for N = 8 | 3.62 | | |
| 3: gate-charge dummies, 5% less current, band capacitor 7.3 um (5621805) | typical | 0.521, 2.288 | 26.7 | 87 | 3.09 | | |
| 3 | fast | 0.794, 3.251 | 23.6 | 12 | | the operating point of a point deck failed | |
| 4: vcas from rppd, code part up to a third, band capacitor 7.45 um (245a154) | typical | 0.499, 2.256 | 29.7 | 149 | 3.21 | 397, 467 | -318 |
| 4 | slow | 0.345, 1.651 | 33.9 | 71 | 5.65 | 515, 457 | -386 |
| 4 | fast | the operating point of the point deck at 125 C and 1.89 V failed | | | | | |
| 5: start value on vpl (aaabb4b) | fast | 0.755, 3.171 | 23.2 | 30.4 (N = 16 at band 3, code 480.6) | 2.88 | 421, 389 | -358 |
| 6: band capacitor 7.35 um (0596454) | typical | 0.507, 2.257 | 29.7 | 136 | 3.25 | 396, 467 | -319 |
| 6 | fast | 0.767, 3.173 | 26.1 | 67 | 2.93 | 411, 390 | -341 |
| 6 | slow | 0.350, 1.652 | 33.9 | 72 | 5.75 | 515, 458 | -386 |

Attempt 1 kept 16 um loads at 0.26 um, four times the gate area of the first cut, and their drain
capacitance slowed the output buffer so far that the /2 at slow ran on its own. Halving the width
(same area as twice the length) fixed it. Attempt 1a showed the band weights of an additive tail:
the steps from band 2 to 3 and from 6 to 7 came out near 12% and the capacitor step near 29%, so
bands 3 and 4 no longer met. The shared segment under both band bits (attempt 2) makes the steps
geometric. The cascodes took the drift from 620 to 678 codes down to 425 to 508 at typical, with
the supply term at N = 16 falling from 8% to about 6% at -40 C and 4% at 125 C; the rest is
temperature, about +10% at -40 C and -8% at 125 C.

At attempt 2b the model walk deck (benches/model_dco.sp, band 5 code 256, typical) read 1.343 GHz
against 1.489 GHz from the dco bench, 9.8% low. Its operating point had also failed until a
nodeset on vcas or vpl was added. Two causes were found. The walk loads its band through the
register bank at the first clock edge, so the band segments switched on under a filtered vstat and
pulled it down (the 42 mV above), which the held decks never see because they start in their band.
And the vcas line came from a copy of the static current, which left the operating point a
solution with vcas at 0 and every tail off, so decks with `.option rshunt=1e8` failed to converge
(model walk deck, and a point deck at fast). The gate-charge dummies answer the first, and vcas now
comes from an rppd resistor from vdd_cml (the cascodes hide its supply term), which answers the
second: the walk deck and the fast point deck find their operating points at all three corners
without a nodeset (hand runs of their operating points, commit 245a154).

At slow the carry kick misses (6.34 and 6.79 ps against 5 ps). A hand run of the carry deck at slow,
band 7, on attempt 2b recorded the DAC's nodes. At both the up and the down step the summing node
dips by 5 to 7 mV for about 1.5 ns after an 18 mV spike, and the code diode's gate rises by 2.4 to
3.2 mV over about 2 ns, six times the final step of one code (0.37 mV). The dip has the same sign in
both directions, so it is charge that the switching bits take from the summing node, not the code
step itself. The first cut's summing diode also carried the 760-unit base, which the second cut
moved to the static mirror, so the same charge now moves the summing node several times further.

## Where the cut stands

Commit 0596454 meets out_min, out_max, band_overlap, code_margin and the DAC's carry steps (1.01 to
1.07 LSB) at all three corners, and the carry kick at typical and fast (3.25 and 2.93 ps). At slow the carry kick misses with 5.75 ps
(down step, band 7), and drift_reserve misses at every corner (-319, -386 and -341). Before
it, commit 245a154 met out_min, out_max, band_overlap, code_margin and the DAC's carry steps (1.02 to
1.07 LSB) at typical and slow. The fast run of that commit stopped on an operating point (point deck
of N = 8 at 125 C and 1.89 V). A start value on vpl (`.nodeset v(vpl)=1.0`, inside the dco and
dco_held subcircuits, so every deck that holds the DCO has it) finds that operating point, and so
does the bias cell's nodeset; a shared include with the bias nodeset is not possible, because
ngspice stops on a nodeset for a node that a deck does not have. With that line the fast run finished (attempt 5), and it missed code_margin by 1.6 codes, so the
band capacitor went to 7.35 um to lift bands 0 to 3 by about 0.7%.

The carry kick misses at slow (5.65 ps, down step, band 7). The drift at typical is 397 and 467
codes, 21% to 26% of frequency: -40 C gives +5.7% at 1.71 V and +12.6% at 1.89 V at N = 8, 125 C
-9.5% and -5.5%. The cascodes took about a third of the supply term out, but about 6% remains at
-40 C and it was not traced to a device. The temperature coefficient of the swing reference was not
set against the ring's in this cut (not attempted), and the ring was not scaled (step 4), because
the white part was not measured: the jitter bench was not run on this cut.

Power of the DCO at typical (operating point, commit 245a154): 4.39 mW at the N = 16 lock point
(band 6, code 149), 4.44 mW at N = 8 (band 2, code 164), 6.92 mW at band 7, code 511 and 2.48 mW at
band 0, code 0, all within the plan's 7 mW.

## Code step

A hand run of a copy of benches/dco_carry.sp in which copy a steps from code 256 to 288 (bit 5) at
the clock edge and back, against copies held at 256 and 288 (typical, band 6, commit 245a154, the
ring's frequency over one ring period as a share of the 32-code step, 1.10%), gives:

| Time after the clock edge (ns) | 0.8 | 1.2 | 1.7 | 2.1 | 2.6 | 3.0 | 3.5 | 3.9 |
|---|---|---|---|---|---|---|---|---|
| share of the step, up | 0.07 | 0.12 | 0.26 | 0.46 | 0.63 | 0.76 | 0.84 | 0.89 |

The register bank's Q crosses at 0.25 ns. The step reaches 63% about 2.6 ns after the edge, slower
than the first cut (1.5 ns), because the code diode now carries only the code current and drives
the code tails and the replica loop must still move vpl. The 0.7 ns is not met. The held copies of
that run read 1.4906 GHz at 256 where the dco bench reads 1.689 GHz: the copies load band 6 and
their code through the bank at 1 ns, and vpl was still falling at 8 ns (0.779 V at 5 ns, 0.758 V at
8 ns, 0.763 V at 13 ns) after the move from band 0, so that run's absolute frequencies are not
settled.

## Model walk deck

The model walk deck (benches/model_dco.sp with one band and code held, `.option rshunt=1e8`, read
from 10 to 30 ns) still reads low on commits 245a154 and aaabb4b: 1.4566 GHz at band 6, code 149,
typical, flat to 0.01% from 10 to 30 ns, against 1.6003 GHz from the dco bench (-9.0%); 1.4802 GHz
at band 7, code 440, slow, against 1.6003 GHz (-7.5%, still rising by 0.3% from the first 10 ns to
the second); 1.3573 GHz at band 3, code 256, fast, against 1.4539 GHz (-6.6%). The 1% agreement is
not met at any corner. At the end of that run
vstat sits at 0.4617 V, 18 mV under the held DCO's operating point (0.4801 V) at the same band and
code, while ibias and vcas agree within a few mV, so the static tails run about 6% low. The band
moves at the first clock edge were checked in a held DCO (bands 4 to 7, 4 to 6 and 5 to 6, and code 0 to
256 at band 0) and leave vstat within 0.7 mV, so the 18 mV drop is not traced. The move from band 0
to band 6 with the band capacitor's switch was not checked. Without rshunt the walk read 5% higher
on attempt 2b, so rshunt on some node is a suspect as well.

### Cause of the walk's low reading

The walk's shortfall is the deck's `.option rshunt=1e8`, not the DCO. That option puts 100 Mohm from
every node to ground, internal nodes of the devices included, and every MOSFET whose gate sits on
vstat brings its own internal gate node. About 40 such shunts in parallel draw some 200 nA through
the filter's 100 kOhm, which drops vstat by 20 mV. Operating points of the dco bench's N = 16 point
deck at typical (band 6, code 149, commit 0596454, schematic), without and with `rshunt=1e8`:

| Node | No shunt | rshunt 1e8 |
|---|---|---|
| vsd (static diode, before the filter) | 0.4802 V | 0.4805 V |
| vstat (after the filter) | 0.4801 V | 0.4604 V |
| vpl | 0.7960 V | 0.8460 V |
| vcas | 0.8952 V | 0.8935 V |

The loop's transistor decks (loop_transistor.sp, loop_retarget.sp) carry the same shunt, because
the whole top has no operating point at slow with 10 Gohm (doc/notes/loop-operating-point.md), so
their DCO runs slow by the same amount and the walk is consistent with them, but not with the
product. Either the filter's impedance comes down (about 10 kOhm and 33 pF for a 2 mV drop), or the
shunt goes where the operating point needs it. Neither is done yet.

### The cut in the jitter bench

Bench jitter at typical on the cut at commit 245a154 merged with the estimate of the bias lines by
device (commit 637f4c6, schematic, the noise deck copying vtail, vstat, vcas and vpl) reads 7.59 ps:
white 5.00 ps, bias-line flicker 5.30 ps (vpl alone real 5.35 ps, vstat alone 2.58 ps, vtail alone
1.72 ps, vcas alone 0.21 ps), load flicker 1.07 ps, sigma-delta 1.59 ps, detector 0.82 ps. The lock
point is band 6, code 149 at 520 ppm a code, with 10.56 fC of charge swing at 0.238 V. The row's 10 ps
is met and the 7 ps stretch goal is missed. The bench took 9.4 core-minutes.
Bench model at typical on the same merge met every row (retarget 0.675 us, retarget_drift
0.845 us, acq_bandwidth 7.12 MHz, gear_ratio 0.463, cold_start 209 us, 20.8 core-minutes), on a DCO
table read through the shunt.

## Back in the design

The cut came back as it stood at commit 0596454, with three changes and with the decks that hold the
DCO finding their operating points without a node shunt. The figures in this section are from the
schematics with wire loads. "Hand run" means a copy of a bench deck run outside signoff at the
corner's models.

### Decks without the node shunt

`benches/divider.sp`, `benches/model_divider.sp` and `benches/model_dco.sp` no longer carry
`.option rshunt`. The divider decks give their TSPC cells and retiming flop decided start values
(`.ic`, clock stage and output nodes high, first stage low), because those dynamic nodes have no DC
path while the clock is held and the operating point failed at slow and fast without them (hand
runs at N = 8). The walk deck needs nothing, because its operating point converges at all three
corners as it stands (hand runs of its operating point, commit 159ec7f). Without the shunt vstat
sits 0.08 mV under the static diode at typical, 0.05 mV at slow and 0.17 mV at fast, which is the
gates' own leakage through the filter. Bench divider meets divider_count at all three corners on
these decks (commit 159ec7f), and the model's divider deck starts its transient at all three
corners (hand runs of 1 ns, commit 0d9a01c). Benches model, pd and loop were not run on this work;
only the operating points of their decks that hold the DCO were checked (the walk deck, the
divider deck and the transistor run's deck, each at three corners).

The loop's transistor decks (`loop_transistor.sp`, `loop_retarget.sp`) have lost the shunt as well.
The transistor run's deck finds its operating point at all three corners from decided `.ic` lines
and a `.nodeset` on the divider's, the /2's and the detector's nodes. The restart deck does not
find one at typical yet (see the note on the whole top's operating point).

### Filter

A band move switches the tail segments, and their gate charge lands on vstat. The dummies return
most of it at typical, but at fast a move from band 2 to band 3 left vstat 3.3 mV high for about a
microsecond, and the model walk read band 3 1.1% fast against the dco bench (hand run of the fit's
mid-code walk, fast, commit 8fcac22). The filter is therefore 10 kOhm and 33 pF now (rppd 19 um
long, four cap_cmim of 74.3 um square), with the same 0.33 us time constant and corner near
0.48 MHz, so the bias wait does not change. The same charge then moves vstat a tenth as far.

We weighed this against the area. The four capacitors take about 22000 um², ten times the 3.3 pF
one, which is more than the ring. The leakage drop alone would not justify it once the shunt was
gone (0.1 to 0.2 mV at 100 kOhm), but the band move's charge would, and the smaller resistor also
takes its thermal noise down by the same factor in power. A tenth of the disturbance means the
dummies no longer need trimming per corner, so we kept the larger capacitor.

### Model walk against the dco bench

The fit's own walk function (`dco_walk` of benches/model.py, mid code in every band, two walks of
four bands each as the fit splits them) against the dco bench's tuning curve at the same band and
code, output frequency in GHz, commit ae8d834:

| Band, code | Typical walk | Typical dco | Slow walk | Slow dco | Fast walk | Fast dco |
|---|---|---|---|---|---|---|
| 0, 256 | 0.5890 | 0.5899 (-0.15%) | 0.4147 | 0.4156 (-0.23%) | 0.8791 | 0.8797 (-0.07%) |
| 1, 256 | 0.7027 | 0.7049 (-0.31%) | 0.4990 | 0.5024 (-0.68%) | 1.0352 | 1.0366 (-0.14%) |
| 2, 256 | 0.8494 | 0.8519 (-0.30%) | 0.6092 | 0.6145 (-0.87%) | 1.2355 | 1.2356 (-0.01%) |
| 3, 256 | 1.0270 | 1.0304 (-0.33%) | 0.7433 | 0.7513 (-1.07%) | 1.4749 | 1.4744 (+0.03%) |
| 4, 256 | 1.1828 | 1.1862 (-0.29%) | 0.8297 | 0.8322 (-0.30%) | 1.7557 | 1.7604 (-0.27%) |
| 5, 256 | 1.4016 | 1.4087 (-0.51%) | 0.9921 | 0.9993 (-0.72%) | 2.0519 | 2.0615 (-0.47%) |
| 6, 256 | 1.6781 | 1.6880 (-0.59%) | 1.1995 | 1.2112 (-0.96%) | 2.4232 | 2.4358 (-0.52%) |
| 7, 256 | 2.0040 | 2.0178 (-0.69%) | 1.4446 | 1.4626 (-1.24%) | 2.8541 | 2.8713 (-0.60%) |

The walk reads within 1% at every band at typical and fast. At slow it reads 0.2% to 1.24% low and
misses 1% in bands 3 and 7, the last band of each walk. Every walk reads its bands 5 ns after a band
move, and the readings fall further the more moves a walk has made, so the band moves' own settling
(vpl and the code path's slow tail) is the likely cause. It was not traced, and the fit's reading
time after a band move was not changed. Before the
filter changed, single-setting walks on commit 37c0635 read 1.5991 against 1.6002 GHz (band 6,
code 148, typical), 1.5929 against 1.6002 GHz (band 7, code 439, slow) and 1.4944 against
1.4760 GHz (band 3, code 256, fast, +1.25%, the band move above).

### Carry kick

At slow the carry kick missed with 5.75 ps (down step, band 7). The carry deck's DAC nodes (hand run,
slow, band 7) show where it comes from. The flop's QN edges lead its Q edges, and the large bits'
Q edges lag the small bits' because they drive wider switches (bit 8's 4 um against 0.15 um for bits
0 to 3). So at the 256 to 255 step bits 0 to 7 start feeding the summing node before bit 8 has left
it, and the ring sees both codes' current for a moment. The summing node then dips by 5 to 6 mV for
about 1.5 ns and vtail rises by up to 3 mV.

| Attempt (commit) | Change | Up, down at slow, band 7 (ps) | Source |
|---|---|---|---|
| 0 (37c0635) | the cut as it came back | -0.02, +5.75 | hand run of the carry deck, and bench dco (5.75) |
| 1 (not kept) | dump switches from Q through kit inverters instead of QN | -9.56, -8.48 | hand run of the carry deck |
| 2 (8fcac22) | every switch driven by a kit buffer sized with it (buf_1 for bits 0 to 5, then buf_2, buf_4, buf_8), from Q and QN alike | -0.45, +0.88 | hand run of the carry deck |

Attempt 1 loaded bit 8's Q with an inv_4 as well, so bit 8 arrived later still and both steps lost
current (the summing node rose by 34 mV). With attempt 2 every flop drives one small buffer input,
and every switch sees a driver in proportion to its width, so all nine bits switch within a few ps
of each other. The remaining kick is the skew between Q and QN, which is the same for every bit.
The row is met at every corner (table below).

### Rows at three corners

`signoff sim signoff/rufous_tick.toml dco --corner X` on commit ae8d834 (schematic):

| Row | Typical | Slow | Fast | Status |
|---|---|---|---|---|
| out_min (GHz) | 0.507 | 0.350 | 0.767 | met |
| out_max (GHz) | 2.255 | 1.651 | 3.169 | met |
| band_overlap, worst pair (%) | 29.8 | 34.0 | 26.1 | met |
| code_margin | 137.8 | 70.2 | 64.1 | met |
| DAC carry steps (LSB) | 1.019 to 1.064 | 1.027 to 1.073 | 1.007 to 1.061 | |
| carry_kick (ps; up, down) | 2.52 (-2.52, +1.15), band 6 | 2.38 (-2.38, +1.07), band 7 | 1.80 (-1.49, +1.80), band 3 | met |
| drift_reserve (codes) | -316.8 | -385.9 | -341.0 | missed |
| lock point N = 8, N = 16 | band 2 code 137.8, band 6 code 149.9 | band 4 code 187.5, band 7 code 440.8 | band 0 code 70.5, band 3 code 446.9 | |
| CPU (core-minutes) | 9.7 | 7.7 | 9.4 | |

drift_reserve is unchanged by this work, and the logic's band move in lock covers it (see the note
on drift).

Power of the DCO alone at the N = 16 lock point (band 6, code 150, typical, operating point of a copy
of the dco bench's point deck with the DCO on its own supplies, commit ae8d834): 2.421 mA from
vdd_cml and 0.028 mA from vdd, 4.39 mW, as before the filter and drivers changed and within the
plan's 7 mW for the DCO, so the loop keeps its 16 mW budget.

Bench jitter at typical on the same commit read 8.01 ps, with the bias lines taken from a held
stage. Read by the ring's own pushing (commit aacda7e) the cut gives 20.58 ps against the
specification's 10 ps, nearly all of it from vpl (see the jitter note and the note on DCO flicker). `doc/plots/dco_tuning.png` is made from
the typical run's tuning curve by `tools/plot_dco.py`.

### With the wide replica

The replica is now eight half stages wide, its common-gate pair four times wider, the amplifier's
gate filtered by 25 kOhm and 8.3 pF, and the bias cell's mirror gate carries 8.3 pF (the note on
DCO flicker gives the reasons and the jitter). `signoff sim signoff/rufous_tick.toml dco --corner X`
on commit 084574d (schematic):

| Row | Typical | Slow | Fast | Status |
|---|---|---|---|---|
| out_min (GHz) | 0.501 | 0.346 | 0.762 | met |
| out_max (GHz) | 2.247 | 1.647 | 3.160 | met |
| band_overlap, worst pair (%) | 29.8 | 34.0 | 26.0 | met |
| code_margin | 148.9 | 64.4 | 56.6 | met |
| DAC carry steps (LSB) | 1.019 to 1.064 | 1.027 to 1.073 | 1.007 to 1.061 | |
| carry_kick (ps; up, down) | 2.41 (-2.41, +1.11), band 6 | 3.10 (-3.10, +1.77), band 7 | 1.53 (-1.08, +1.53), band 3 | met |
| drift_reserve (codes) | -301.9 | -377.1 | -328.5 | missed |
| lock point N = 8, N = 16 | band 2 code 148.9, band 6 code 160.6 | band 4 code 201.5, band 7 code 446.6 | band 0 code 80.4, band 3 code 454.4 | |
| CPU (core-minutes) | 6.7 | 6.7 | 8.2 | |

On commit 81dd6f4, which adds the bias cell's start-up pull-down on pg (off in operation), the
three runs give the same figures to the digits shown, except the carry kick at fast (1.50 ps) and
drift_reserve at fast (-328.4), with 6.7, 6.0 and 8.1 core-minutes.

The ring runs about 0.5% slower at a given code, because the wider replica holds rep about 3 mV
lower (1.392 against 1.396 V at the typical lock point in the jitter bench's noise deck), so every
lock point moved up by 6 to 14 codes. At fast that takes 7.5 codes off the code
margin, which keeps 24.6 codes above the row. The slow corner's carry kick grew from 2.38 to 3.10 ps.
The first runs of this design stopped on the operating points of two point decks at 125 C and
1.71 V, which now run on the default solver (see the note on the loop's CPU time).

The DCO's current from vdd_cml at its N = 16 lock point (operating point of a held DCO on its own
supply, the bias cell apart, hand runs on the cells of commit 084574d against those of commit
0c5b498):

| Corner, lock point | Before | Wide replica | Added |
|---|---|---|---|
| typical, band 6, code 161 | 2.442 mA, 4.40 mW | 3.823 mA, 6.88 mW | 2.49 mW |
| slow (1.71 V, 125 C), band 7, code 447 | 3.057 mA, 5.23 mW | 4.816 mA, 8.24 mW | 3.01 mW |
| fast (1.89 V, -40 C), band 3, code 454 | 4.966 mA, 9.39 mW | 7.826 mA, 14.79 mW | 5.40 mW |

The DCO stays within the plan's 7 mW at typical, and the loop's power comes to about 13.3 mW at
typical and 23.1 mW at fast (the transistor run's 10.81 and 17.74 mW plus the table's difference,
not a new loop run), against the 16 mW planned. The specification's 30 mW at typical is not at
risk from this.

A transistor run of the DCO from the supplies rising through the bias start-up, which would show
when vstat settles against the sequencer's bias wait, was not built in this work.

The transistor run of the DCO from the supplies rising through the bias start-up to the first band
count is `make bias-startup` (doc/notes/bias-startup.md); it ran on the cell before the mirror
gate's capacitor and its pull-down.
