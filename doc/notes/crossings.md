# Crossings of the corners

The corners put slow process with heat and fast process with cold. Each block's shortest bench was
also run once, outside CI, where the specification's ranges cross the other way: slow process at
-40 C, fast process at 125 C with both supplies low, and, for the divider, passives at one extreme
against transistors at the other. All runs are schematic runs with wire loads. A block that stopped
working or missed a row there is mended, or its miss stands in the pending list under the row or
part named below.

The loop, model and jitter benches were not run at the crossings: the loop has figures only at
typical so far, and the model and jitter benches take their blocks from the same cells.

## DCO

The table and the paragraph under it are of the DCO's first cut, before the second cut (split
static and code tails, cascodes, longer loads) went into the design. The dco bench was run once at
two crossings of the corners, with `signoff sim ... dco --at`: slow process at -40 C (vdd 1.14 V,
vdd_cml 1.71 V), and fast process at 125 C with both supplies low (vdd 1.14 V, vdd_cml 1.71 V).
Both are schematic runs with wire loads.

| Figure | Slow, -40 C | Fast, 125 C, low supplies | Limit |
|---|---|---|---|
| out_min_ghz | 0.406 | 0.595 | at most 0.8 |
| out_max_ghz | 1.859 | 2.544 | at least 1.6 |
| band_overlap_pct, worst pair | 35.7 (pair 1-2) | 32.2 (pair 6-7) | at least 20 |
| code_margin | 189 (N = 8 in band 3 at code 189, N = 16 in band 7 at code 205) | 202 (N = 8 in band 1 at code 251, N = 16 in band 5 at code 309) | at least 32 |
| dco_kdco_ppm_0g8, dco_kdco_ppm_1g6 | 617, 566 | 629, 549 | |
| dco_dac_carry_step_lsb (127, 255, 383) | 1.41, 2.92, 1.40 | 0.92, 1.62, 0.91 | 0.5 to 1.5 |
| drift_reserve_codes | -247 | -326 | at least 0 |
| carry_kick_ps | 11.2 (4.92, -11.22), band 7 | 5.42 (4.08, -5.42), band 5 | at most 5 |

The /2 divides cleanly at every point at both crossings, and both cover 0.8 to 1.6 GHz with
lock codes well inside their bands. Cold slow process is the better case for out_max (1.859 GHz
against 1.581 at the slow corner), so the slow corner's miss comes from heat and process
together. Both crossings miss only the rows that miss at the corners too: the drift reserve, the
carry kick and the DAC step at the 255 to 256 carry. The DAC step is worst at slow and -40 C
(2.92 LSB, and 1.41 LSB at the other two carries), where the weak-inversion sources are furthest
from the diode's conditions. These stand in the pending list, and the DAC row now names the
crossing.

### Slow process at -40 C on the second cut

The dco bench was run again at slow process and -40 C with both supplies low on the present cells
(`signoff sim signoff/rufous_tick.toml dco --corner slow --at temp=-40`, tree of commit 39fd8a6,
schematic). The fast, hot crossing was not run again.

| Figure | Slow, -40 C, second cut | Limit |
|---|---|---|
| out_min_ghz | 0.416 | at most 0.8 |
| out_max_ghz | 1.857 | at least 1.6 |
| band_overlap_pct, pairs 0-1 to 6-7 | 25.5, 19.8, 19.6, 38.8, 25.2, 19.5, 19.4 | at least 20 |
| code_margin | 146 (N = 8 in band 3 at code 154.8, N = 16 in band 7 at code 145.9) | at least 32 |
| dco_dac_carry_step_lsb (127, 255, 383) | 1.04, 1.09, 1.04 | |
| drift_reserve_codes, carry_kick_ps | none | |

The range is covered with lock codes well inside their bands, but four band pairs overlap by less
than the 20% of band_overlap, the worst by 19.4% (bands 6 and 7). The bench then stopped in its
drift runs: the N = 8 point (band 3, code 155) at 125 C and vdd_cml 1.71 V found no transient
operating point ("timestep too small" at the replica's npn), so drift_reserve and carry_kick have no
figure here. Neither was traced, and both stand in the pending list as `dco_crossing_slow_cold`.

Band 7 was also run by hand at this crossing with the output path loaded as in the analog top: the
/2 drives the divider's first cell and cml_to_cmos, which drives the output buffer into the tile
load (0.25 pF, 50 Ohm, 0.25 pF) and the count_clk buffer (a copy of `benches/dco_point.sp` with the
corner header of the run above, trap with KLU at 4 ps steps). clk_out and count_clk swing from rail
to rail at codes 256 and 384 (1.677 and 1.764 GHz). Code 511 fails: clk_out swings from rail to rail
only early in a run, and once the circuit has settled its high level sinks well below vdd when the
code is held from the operating point, and clk_out stops when the code is loaded through the top's
registers at a reference edge. count_clk keeps counting, and clk_out runs again once the code is
lowered. The converter also stops (0.09 to 0.26 V at its output) when 0.5 pF hangs on its own output
instead of on the output buffer. The output range is covered here below code 256 of band 7. With the
lock points measured here, the logic's counts in band 7 (band search, a move up into it, and a
retarget's count at a table entry) stay at or below code 256, because N = 16 locks near code 146. A
lock code that rises as the tile warms is not covered by this. The case stays listed as
`dco_crossing_code511`.

## Divider

The divider bench was run once at each crossing below, on the schematics, with the bench as it
stands after the start-up fix (decided /2, balanced DCO stand-in, bias cell nodeset). Every N from
8 to 16 runs at its own clock rate, and four feedback periods are counted at every N after the run's
first feedback edge and after 4 ns. Every crossing counts right.

| Crossing | Models | vdd, vdd_cml | Temp | count_errors | fb high min | first-cell modulus loop | CPU |
|---|---|---|---|---|---|---|---|
| slow process, cold | ss, res/cap/hbt wcs | 1.14 V, 1.71 V | -40 C | 0 | 3.65 ns | 66% | 2 min 34 s |
| fast process, hot, low supplies | ff, res/cap/hbt bcs | 1.14 V, 1.71 V | 125 C | 0 | 3.65 ns | 40% | 2 min 30 s |
| fast transistors, slow passives | ff, hbt bcs, res/cap wcs | 1.26 V, 1.89 V | -40 C | 0 | 3.65 ns | 42% | 2 min 55 s |
| slow transistors, fast passives | ss, hbt wcs, res/cap bcs | 1.14 V, 1.71 V | 125 C | 0 | 3.65 ns | 57% | 2 min 28 s |

The modulus loop is the share of the 1.25 ns first-cell period at 1.6 GHz that the swallow request
takes to come back, against a budget of 80%. The slow, cold crossing is the tightest, at 66%
(N = 15 takes 831 ps).

### Two findings on the way

The first run of the slow, cold crossing, with the count starting at the first feedback edge after
4 ns, counted 14 instead of 15 in its first period at N = 15, and 15 in the three after it. That
first edge (6.59 ns) was the first of the whole run, so the period after it still carried the
states that the operating point gave the cells. The bench now starts counting at the second
feedback edge of the run, and the same crossing counts right in all four periods at every N.

The first run of the fast, hot, low-supply crossing failed the operating point at N = 10 in
cml_divide2's npn. The note on the start-up stall traces it to the bias cell's zero-current state.
After the nodeset was added, the crossing ran every N.

### How they were run

The first two crossings use `--at`:

    signoff sim signoff/rufous_tick.toml divider --corner slow --at temp=-40 -j 1
    signoff sim signoff/rufous_tick.toml divider --corner fast --at temp=125 --at vdd=1.14 --at vdd_cml=1.71 -j 1

Neither `--at` nor `-D` can set the resistor, capacitor or npn libraries, because the configuration
has no variable for them. The last two crossings were therefore hand runs of benches/divider.py with
the corner header copied from the signoff run and its RES and CAP sections swapped (res_wcs and
cap_wcs into the fast header, res_bcs and cap_bcs into the slow one), the schematic netlist of the
typical run, and the supplies and temperature of the transistors' own corner.

## Detector

The pd_gain bench was first run once at each of two crossings of process with the other end of the
temperature range, on the schematic detector with the follower generator and the C-PMOS bank.

| Crossing | tau | tau / 8 ps | Result |
|---|---|---|---|
| slow process, -40 C, vdd 1.14 V | 72.2 ps | 9.03 | Codes 8 and 10 stopped at the transient's operating point ("timestep too small" after gmin and source stepping), so the bench gave no figures. The other codes ran: 2g from 3.53 at code 0 to 8.12 at code 9, about 10% a code, so the calibrated code would be 10 with 5 codes left above. Resolve times at +-12 ps were 0.74 to 0.97 ns. |
| fast process, 125 C, vdd 1.14 V | 48.3 ps | 6.04 | Code 8, with 8 codes left below and 7 above. Steps 9, 9, 8 ps on both sides, sign flips at +-0.5 ps, saturated resolve 0.90 ns. 2g runs from 2.32 at code 0 to 17.80 at code 15, and the last step (14 to 15) is 23.6%, over the 20% limit. |

The operating-point failure was the solver's and not a second stable state of the circuit. The
pd_gain deck now runs with Gear integration and a shunt of 1 Tohm on every node, and the detail is
in "Detector: pd_gain deck without an operating point at slow and -40 C". The top three keeper
segments now take longer channels, which brings the steps at the top of the bank under 20% (see
"Detector: keeper bank of switched C-PMOS width"). With the equal tap stages and that bank, the
deck's gain runs at every code (hand runs, Gear, 4 ps limit) gave the figures below.

| Crossing | tau | tau / 8 ps | Code, codes left below and above | 2g, code 0 to 15 | Largest step between codes |
|---|---|---|---|---|---|
| slow process, -40 C, vdd 1.14 V | 71.5 ps | 8.94 | 10, 10 and 5 | 3.58 to 14.22 | 10.0% |
| fast process, 125 C, vdd 1.14 V | 48.8 ps | 6.10 | 9, 9 and 6 | 2.33 to 14.91 | 17.1% (11 to 12), 12.9% at 14 to 15 |

The whole pd_gain bench at slow and -40 C (`--at temp=-40`) then found its operating point at every
code and ran the 1 ps sweep at code 10: thresholds at +2.5, +9.5, +18.5, +27.5 ps (up) and -1.5,
-8.5, -17.5, -25.5 ps (down), tap delays 71.0, 71.6 and 71.5 ps. Its fine runs then failed: none of
up0 to up3 changed state within 0.7 ps of its 1 ps threshold, while the down side did. A fine run
starts fresh 0.7 ps before the threshold, so this points at memory in the up-side SAFFs at this
crossing, as in "Detector: SAFF output latch gave hysteresis", with both up and down thresholds
shifted about 1 ps the way the sweep runs. It was not traced further, and the bench gives no
figures at this crossing.
