# rufous-tick

rufous-tick is a per-tile clock generator IP for IHP SG13G2. It is a bang-bang digital PLL that
multiplies a 100 MHz reference by N = 8 to 16 and gives 0.8 to 1.6 GHz in 100 MHz steps. Its phase
detector is a feedback time-difference amplifier (TDA) followed by a short delay line, so near lock
the loop sees a sign and a magnitude of up to 3.5 LSB of 8 ps instead of a bare sign. The oscillator
is a four-stage npn13G2 CML ring at twice the output frequency, tuned by three band bits and a 9-bit
tail DAC, and a CML divide-by-2 gives the output clock. A duty-cycle corrector will follow the output
buffer.

```
          +-------------------- phase detector ----------------------+
ref_in -->| input buffer --+--> TDA (2 mirrored generators, --+--> delay lines (3 taps) --> SAFFs |--> up, dn
          |                |    keeper bank sets the gain)  |                                  |      |
fb ------>| input buffer --+                                 +----------------------------------+      v
  ^       +-----------------------------------------------------------------------------------+  logic (SV)
  |                                                                                               loop filter,
  |  divider: 2/3 CML cell --> CML to CMOS --> 3 TSPC 2/3 cells --> retiming flop                  sigma-delta
  |     ^
  |   CML /2 <--- DCO: 4-stage npn13G2 CML ring, 3 band bits, 9-bit tail DAC <--- band, code -------+
  |     |
  |     +--> CML to CMOS --> output buffer --> clk_out
  +--- bias cell serves every block
```

## Results

Figures of the sign-off run of commit 896a867 (CI script in a fresh clone), every block simulated
from its schematic with estimated wire loads, no layout yet. "settling run" and "transistor run"
are the two runs of the loop bench (see `doc/notes/loop-cpu-time.md`). A row marked open stands in
`signoff/pending` with its reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.673 | no figure | 0.834 | schematic, bench dco | open |
| out_max | at least 1.6 GHz | 2.290 | no figure | 2.765 | schematic, bench dco | open |
| band_overlap (worst pair) | at least 20% | 25.7 | no figure | 23.7 | schematic, bench dco | open |
| code_margin | at least 32 | 122 | no figure | no lock code in band 0 | schematic, bench dco | open |
| carry_kick | at most 5 ps | 7.06 | no figure | 4.50 | schematic, bench dco | open |
| divider_count | 0 | 0 | 0 | no figure (start-up stall) | schematic, bench divider | open |
| pd_offset (30 samples) | at most 12 ps | 7.75 worst | | | schematic with mismatch, bench pd_offset | met |
| lock_typical | at least 20 cycles | 47 | | | settling run: schematic detector, DCO fitted, exact divider | met |
| lock | at least 20 cycles | 47 | no figure | no figure | settling run: schematic detector, DCO fitted, exact divider | open |
| start_error | at least 40 ps | 51.8 | no figure | no figure | settling run: schematic detector, DCO fitted, exact divider | open |
| count_errors | 0 | 0 | no figure | no figure | transistor run: schematic, every block | open |
| sign_errors | 0 | 0 | no figure | no figure | transistor run: schematic, every block | open |
| period_jitter | at most 15 ps, in lock | 0.42, not in lock | no figure | no figure | transistor run: schematic, every block | open |
| loop power (half of the 30 mW goal) | | 10.75 mW | | | transistor run: schematic, every block | goal open |
| pd_lsb, model rows, jitter, duty, logic bench, flow | | | | | not built yet | open |

At slow and fast the loop bench stops at its first fit run, because the operating point of the
whole top does not converge there. At typical the settling run starts 51.8 ps late and holds lock
for the last 47 of 50 cycles, but the transistor run does not start in lock: its DCO runs about
0.5% above the fitted lock point and fb drifts 45 to 60 ps a cycle with the detector saturated
(`doc/notes/loop-transistor-drift.md`, and the plot below). Its count and sign are right in every
cycle. The power figure is that of the whole analog top and the tile load in the transistor run.

![Phase error against reference cycle, settling run and transistor run, typical](doc/plots/lock_transient.png)

![DCO tuning curves, typical, schematic](doc/plots/dco_tuning.png)

The detector's keeper code is fixed at 6 in the loop, the best code of the development bench
`pd_gain` at typical (mean step 7.7 ps, steps from 5 to 10 ps). Its calibration is not built.


## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with the IHP SG13G2 kit in
`$PDK_ROOT`, ngspice, xschem, Verilator, Icarus and signoff installed). Each installs the Python
packages of `requirements.txt` and builds what it needs.

| Command | What it does |
|---|---|
| `make loop` | netlists the leaf cells, builds the logic's d_cosim library and runs the closed-loop bench at typical (about an hour of one core) |
| `make test` | runs the tests: the logic's Verilator test and the measurement tests (pytest) |

`bash .ci/run` is what CI runs (4315 s of wall time on an 8-core machine for commit 896a867,
most of it the loop bench at typical): the set-up, `make all`, `make test`, then `signoff run` on every
configuration in `signoff/`, and the list of open items. The plots are made by
`tools/plot_dco.py` and `tools/plot_loop.py` from a bench's run folder.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at every corner
and holds each figure to the specification's limits (`signoff/rufous_tick.limits.toml`, an unchanged
copy of the locked limits). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every
part not built yet, with its reason. CI prints that list on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | hand-written subcircuits above the leaf cells |
| `benches/` | ngspice decks and command benches that signoff runs |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `measure/` | waveform measurements used by the benches, with tests in `tests/` |
| `doc/` | design review, design notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
