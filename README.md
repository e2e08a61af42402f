# rufous-tick

rufous-tick is a per-tile clock generator IP for IHP SG13G2. It is a bang-bang digital PLL that
multiplies a 100 MHz reference by N = 8 to 16 and gives 0.8 to 1.6 GHz in 100 MHz steps. Its phase
detector is a feedback time-difference amplifier (TDA) followed by a short delay line, so near lock
the loop sees a sign and a magnitude of up to 3.5 LSB of 8 ps instead of a bare sign. Each of the
TDA's two mirrored output generators buffers its latch node onto a loaded node that gates both
P-type keepers, and a bank of 15 switched keeper segments sets the gain in steps of about 10%. The
oscillator is a four-stage npn13G2 CML ring at twice the output frequency, with a replica-held swing,
three band bits and a 9-bit tail DAC, and a CML divide-by-2 gives the output clock. The logic starts
the loop by band search with a frequency counter, fills a band table for every N, calibrates the
keeper code, and retargets from that table. A duty-cycle corrector will follow the output buffer.

```
          +-------------------- phase detector ----------------------+
ref_in -->| input buffer --+--> TDA (2 mirrored generators, --+--> delay lines (3 taps) --> SAFFs |--> up, dn
          |                |    keeper bank sets the gain)  |                                  |      |
fb ------>| input buffer --+                                 +----------------------------------+      v
  ^       +-----------------------------------------------------------------------------------+  logic (SV)
  |                                                                                               loop filter,
  |  divider: 2/3 CML cell --> CML to CMOS --> 3 TSPC 2/3 cells --> retiming flop                  sigma-delta,
  |     ^                                                                                          sequencer,
  |     |                                                                                          band table,
  |     |                                                                                          calibration,
  |     |                                                                                          registers
  |   CML /2 <--- DCO: 4-stage npn13G2 CML ring, 3 band bits, 9-bit tail DAC <--- band, code -------+
  |     |
  |     +--> CML to CMOS --> output buffer --> clk_out
  +--- bias cell serves every block
```

## Results

Figures of the CI run of commit 29afa71 (`bash .ci/run` in a fresh clone with an empty HOME,
SIGNOFF OPEN), every block simulated from its schematic with estimated wire loads, no layout yet.
"settling run" and "transistor run" are the two runs of the loop bench
(`doc/notes/loop-cpu-time.md`), and "model" means the real-number model fitted on the schematics at
that corner by bench `model`. A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.505 | 0.357 | 0.759 | schematic, bench dco | met |
| out_max | at least 1.6 GHz | 2.236 | 1.581 | 3.292 | schematic, bench dco | open |
| band_overlap (worst pair) | at least 20% | 29.0 | 31.7 | 26.3 | schematic, bench dco | met |
| code_margin | at least 32 | 218 | no lock code for N = 16 | 84 | schematic, bench dco | open |
| carry_kick | at most 5 ps | 7.35 | 8.26 | 5.03 | schematic, bench dco | open |
| drift_reserve (project row) | at least 0 codes | -231 | no figure | -270 | schematic, bench dco | open |
| divider_count | 0 | 0 | 0 | 0 | schematic, bench divider | met |
| pd_offset (30 samples) | at most 12 ps | 8.25 worst | | | schematic with mismatch, bench pd_offset | met |
| lock_typical | at least 20 cycles | 47 | | | settling run: schematic detector, DCO fitted, exact divider | met |
| lock | at least 20 cycles | 47 | no figure | no figure | settling run | open |
| start_error | at least 40 ps | 54.8 | no figure | no figure | settling run | open |
| count_errors | 0 | 0 | no figure | no figure | transistor run: schematic, every block | open |
| sign_errors | 0 | 0 | no figure | no figure | transistor run: schematic, every block | open |
| period_jitter | at most 15 ps, in lock | 2.22 | no figure | no figure | transistor run: schematic, every block | open |
| retarget | at most 2 us | 0.315 | no figure | no figure | model | open |
| retarget_drift | at most 2 us | 0.305 | no figure | no figure | model | open |
| acq_bandwidth | at most 10 MHz | 12.5 | no figure | no figure | model | open |
| gear_ratio | at most 0.8 | 0.85 | no figure | no figure | model | open |
| cold_start (stretch) | | 188 us | | | model | printed |
| jitter (estimate) | at most 10 ps rms | 27.1 | | | estimate from .noise, the ISF and the linear loop, bench jitter | open |
| logic_failures, logic_cases | 0, at least 6 | 0, 14 | | | logic bench around the model, Verilator and Icarus | met |
| loop power (half of the 30 mW goal) | | 10.99 mW | | | transistor run: schematic, every block | goal open |
| pd_lsb, model_agreement, duty, flow rows | | | | | not built yet | open |

At typical the transistor run starts 2.6 ps from lock, stays within 20 ps in all 12 compared
cycles, and counts 16 output periods with a correction of the right sign in every one. At slow the
loop bench's fit finds 1.6 GHz above band 7, the DCO's out_max miss. At fast the fit runs, but the
transistor deck has no operating point (the DCO replica's npn). The model's fit stops at slow in its
DCO walk, whose slots are too short for the slowest band, and at fast in its detector fit at keeper
code 15. The jitter figure is an estimate of random jitter, and most of it is DCO flicker
(`doc/notes/jitter-dco-flicker.md`). In the logic bench, whose parameters come from a model fit
at typical, calibration picks keeper code 8; bench `pd_gain` puts the 8 ps LSB at code 7, which the
loop bench uses.

![Phase error against reference cycle, settling run and transistor run, typical](doc/plots/lock_transient.png)

![DCO tuning curves, typical, schematic](doc/plots/dco_tuning.png)

![Phase noise by source at 1.6 GHz, typical, estimate](doc/plots/phase_noise.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with the IHP SG13G2 kit in
`$PDK_ROOT`, ngspice, xschem, Verilator, Icarus and signoff installed). Each installs the Python
packages of `requirements.txt` and builds what it needs.

| Command | What it does |
|---|---|
| `make loop` | netlists the leaf cells, builds the logic's d_cosim library and runs the closed-loop bench at typical (about 15 minutes of wall time on two cores) |
| `make test` | runs the tests: the logic's Verilator test and the measurement tests (pytest) |

`bash .ci/run` is what CI runs: the set-up, `make all`, `make test`, then `signoff run` on every
configuration in `signoff/`, and the list of open items. `make model` builds the closed-loop
real-number model (`model/`, around the logic of `rtl/`), which the benches `logic` and `model`
run. The plots are made by `tools/plot_dco.py`, `tools/plot_loop.py` and
`tools/plot_phase_noise.py` from a bench's run folder.

The CI run of commit 29afa71 took 1960 s of wall time on an 8-core machine. From the benches' own logs in
that run, the loop took 27 core-minutes at typical (21 minutes of wall time, its fit and then its
two runs side by side) and the model's fit 27 minutes at typical, mostly the detector at 4 ns a
compare. In single-bench runs on an idle machine, dco took 10 to 13 minutes a corner, jitter
8 minutes, divider 2.5 minutes and logic 15 seconds. The loop stops early at slow and fast, and the model at slow and
fast, so a run with every row at three corners will take longer.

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
