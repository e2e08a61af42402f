# DCO: crossings

The dco bench was run once at two crossings of the corners, with `signoff sim ... dco --at`:
slow process at -40 C (vdd 1.14 V, vdd_cml 1.71 V), and fast process at 125 C with both supplies
low (vdd 1.14 V, vdd_cml 1.71 V). Both are schematic runs with wire loads, of the circuit whose
corner figures stand in the DCO design note.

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
