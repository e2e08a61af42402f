# Divider crossings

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

## Two findings on the way

The first run of the slow, cold crossing, with the count starting at the first feedback edge after
4 ns, counted 14 instead of 15 in its first period at N = 15, and 15 in the three after it. That
first edge (6.59 ns) was the first of the whole run, so the period after it still carried the
states that the operating point gave the cells. The bench now starts counting at the second
feedback edge of the run, and the same crossing counts right in all four periods at every N.

The first run of the fast, hot, low-supply crossing failed the operating point at N = 10 in
cml_divide2's npn. The note on the start-up stall traces it to the bias cell's zero-current state.
After the nodeset was added, the crossing ran every N.

## How they were run

The first two crossings use `--at`:

    signoff sim signoff/rufous_tick.toml divider --corner slow --at temp=-40 -j 1
    signoff sim signoff/rufous_tick.toml divider --corner fast --at temp=125 --at vdd=1.14 --at vdd_cml=1.71 -j 1

Neither `--at` nor `-D` can set the resistor, capacitor or npn libraries, because the configuration
has no variable for them. The last two crossings were therefore hand runs of benches/divider.py with
the corner header copied from the signoff run and its RES and CAP sections swapped (res_wcs and
cap_wcs into the fast header, res_bcs and cap_bcs into the slow one), the schematic netlist of the
typical run, and the supplies and temperature of the transistors' own corner.
