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
  |  divider: 2/3 CML cell --> CML to CMOS --> 3 TSPC 2/3 cells --> retiming flop, fb buffer       sigma-delta,
  |     ^        ^                                                                                 sequencer,
  |     |        +--- programme register (p, n16, restart) on ref_in <--- p, n16, divider_restart --+ band table,
  |     |                                                                                          calibration,
  |     |                                                                                          counter,
  |   CML /2 <--- DCO: 4-stage npn13G2 CML ring, 3 band bits, 9-bit tail DAC <--- band, code -------+ registers
  |     |                                                                                          ^
  |     +--> CML to CMOS --> output buffer --> clk_out                                             |
  |                               +--> count_clk (kit buffer) -------------------------------------+
  +--- bias cell serves every block
```

## Results

Figures of the CI run of commit ded4b82 (`bash .ci/run` in a fresh clone with an empty HOME, 2144 s,
SIGNOFF OPEN; the DCO, divider, detector and transistor-run figures are the same as in the runs of
a555e56, d5ff48b and 9475376),
every block simulated from its schematic with estimated wire loads, no layout yet. That run ended
SIGNOFF FAIL on one thing only: sign_errors was met at every corner while it still stood in
`signoff/pending`, and signoff fails a pending row under which nothing fails. The row has been
removed, and the runs of commits d5ff48b and 9475376 ended SIGNOFF OPEN. "settling run" and "transistor run" are
the two runs of the loop bench (`doc/notes/loop-cpu-time.md`), and "model" means the real-number model
fitted on the schematics at that corner by the bench itself. Every loop and detector figure is taken
at the keeper code that the logic's calibration picks around the model fitted at that corner (8, 11
and 7 at typical, slow and fast). A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.501 | 0.354 | 0.751 | schematic, bench dco | met |
| out_max | at least 1.6 GHz | 2.326 | 1.658 | 3.407 | schematic, bench dco | met |
| band_overlap (worst pair) | at least 20% | 29.7 | 34.1 | 25.2 | schematic, bench dco | met |
| code_margin | at least 32 | 172 | 74 | 95 | schematic, bench dco | met |
| carry_kick | at most 5 ps | 0.71 | 1.10 | 0.85 | schematic, bench dco | met |
| drift_reserve (project row) | at least 0 codes | -294 | -458 | -287 | schematic, bench dco | open |
| divider_count | 0 | 0 | 0 | 0 | schematic, bench divider | met |
| pd_offset (30 samples, keeper code 8) | at most 12 ps | 9.13 worst | | | schematic with mismatch, bench pd_offset | met |
| pd_lsb (every step, both signs) | 6.4 to 9.6 ps | 7.37 to 8.11 (code 8) | 7.04 to 7.74 (code 11) | 7.21 to 8.00 (code 7) | keeper code from the logic's calibration around the model, steps on the schematic, bench pd | met |
| lock_typical | at least 20 cycles | 47 | | | settling run: schematic detector, DCO fitted, exact divider | met |
| lock | at least 20 cycles | 47 | 47 | 47 | settling run | met |
| start_error | at least 40 ps | 53.1 | 49.0 | 48.8 | settling run | met |
| count_errors | 0 | 0 | 0 | 0 | transistor run: schematic, every block | met |
| sign_errors | 0 | 0 | 0 | 0 | transistor run, judged on the filter's move | met |
| period_jitter | at most 15 ps, in lock | 0.59 | 0.59 | 0.95 | transistor run: schematic, every block | met |
| model_agreement | at most 20% | 98.6 | 117.7 | 93.5 | model started from the transistor run's state | open |
| retarget | at most 2 us | 0.705 | 0.825 | 0.445 | model | met |
| retarget_drift | at most 2 us | 0.725 | 0.725 | 0.435 | model | met |
| acq_bandwidth | at most 10 MHz | 9.14 | 4.05 | 5.73 | model with the DCO's white jitter | met |
| gear_ratio | at most 0.8 | 0.511 | 0.688 | 0.399 | model with the DCO's white jitter | met |
| cold_start (stretch) | | 188 us | 204 us | 200 us | model | printed |
| jitter (estimate) | at most 10 ps rms | 17.8 | | | estimate from .noise, the ISF and the linear loop, bench jitter | open |
| logic_failures, logic_cases | 0, at least 6 | 0, 24 | | | logic bench around the model, Verilator, Icarus and Yosys | met |
| loop power (half of the 30 mW goal) | | 10.72 mW | 10.17 mW | 17.42 mW | transistor run: schematic, every block | goal open |
| duty, flow rows | | | | | not built yet | open |

Since that run the jitter bench holds its noiseless bias copies at the lines' own voltage and
splits the estimate by device and by bias line. It read 9.81 ps at typical (commit 6aa8809,
schematic) with 24 evenly spaced kicks, which cut the top off the ISF's peak. With the kicks
crowded at the crossings of r1 it reads 10.31 ps (commit d5b3418, schematic), so the jitter row
is open in `signoff/pending` until the DCO's second cut (`doc/notes/jitter-budget.md`).
The second cut (split tails on an RC-filtered static line, cascoded tails, longer loads) is now
in the design, with a 10 kOhm and 33 pF filter and a kit buffer on every DAC switch. It reads
8.01 ps on the same bench (commit ae8d834, schematic), meets out_min, out_max, band_overlap,
code_margin and carry_kick at all three corners on bench dco (carry kick 2.52, 2.38 and 1.80 ps),
and the decks that hold it have lost their global node shunt (`doc/notes/dco-second-cut.md`).
The DCO rows in the table above are from the first cut.
In the clean-clone CI run of commit 6a50732 (2211 s, SIGNOFF FAIL) gear_ratio read 0.946 at slow
and cold_start ended out of lock at slow and fast, after the model's DCO white jitter was moved onto
the jitter bench's crowded kicks; gear_ratio is open in `signoff/pending` until that is traced.

The calibration now counts the detector at the compare after its return step. The compare before
it holds only the part of the 16 ps phase step that falls outside the divider's delay, 4% to 8%
short, so calibration used to pick a code or two too high and the steps came out 15% to 25% small
(`doc/notes/pd-calibration-steps.md`). Referencing the current that discharges r to the bias cell was
tried three ways and none was kept (`doc/notes/pd-bias-reference.md`).

The loop bench runs as the model bench's mode loop. It fits the model at the corner in its own run
folder, runs the logic's keeper calibration around it, and runs every loop deck at that code. It
judges sign_errors on the correction that the logic's filter applies, against the phase error in
every in-lock cycle. Errors between 0 and the detector's zero carry no sign, and the fit now takes
that zero with ref and fb driven as the loop drives them, so it holds the difference of the two
input buffers' delays (+3.71 ps at typical, +6.18 ps at fast, `doc/notes/loop-sign-judge.md`). The
model's phase step starts from the transistor run's own band, code, frequency and first error, and
model_agreement still misses because the transistor DCO keeps speeding up after the preset fit
(`doc/notes/loop-model-agreement.md`).

The loop filter's gains are now normalised by the DCO slope of the table entry that the sequencer
loads, and they aim at 8.5 MHz in the acquisition gear and 4.6 MHz in tracking with the code path's
settling (1.4 to 2.2 ns). The model reads the detector's gain near lock as 0.7 to 1.1 times one LSB
per 8 ps over the corners, because it falls as the phase noise grows, so the bench's bandwidths
differ by corner (`doc/notes/model-bandwidth.md`).

The logic now brings count_clk and divider_restart to the analog top, whose programme register
captures p, n16 and the restart together on ref_in, counts with a ripple counter on count_clk,
supervises calibration and relock, counts a new N directly after a band move, and flags a lost
reference and a band gap in STATUS (`doc/notes/logic-sequencer.md`). When drift walks the integral
within 9 codes of either end of the code range in lock, the logic moves the loop to the neighbouring
band and relocks there with `locked` low for about 14 us, which the logic bench checks on the model
at typical with 25% of drift in 1 ms (design note on the band move). On transistors a restart gives
the right counts, but its first fb edge lands 2.96 ns after the reference edge, against one output
period (`doc/notes/divider-restart-latency.md`, listed).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with the IHP SG13G2 kit in
`$PDK_ROOT`, ngspice, xschem, Verilator, Icarus and signoff installed). Each installs the Python
packages of `requirements.txt` and builds what it needs.

| Command | What it does |
|---|---|
| `make loop` | netlists the leaf cells, builds the logic's d_cosim library and runs the closed-loop bench at typical, its model fit included (about 25 minutes of wall time on three cores) |
| `make test` | runs the tests: the logic's Verilator test and the measurement tests (pytest) |

`bash .ci/run` is what CI runs: the set-up, `make all`, `make test`, then `signoff run` on every
configuration in `signoff/`, and the list of open items. `make model` builds the closed-loop
real-number model (`model/`, around the logic of `rtl/`), which the benches `logic` and `model`
run. The plots are made by `tools/plot_dco.py`, `tools/plot_loop.py` and
`tools/plot_phase_noise.py` from a bench's run folder. Two transistor runs at typical stand outside CI:
`make loop-single` is the single long run of the whole loop (settling from a start error above
40 ps and 20 cycles held in lock, about 40 minutes of one core after its fit), and `make retarget-run`
is the divider's restart on the analog top.

## CI time

The table is from the clean-clone CI run of commit ded4b82 on 8 cores, 2144 s (35.7 minutes,
SIGNOFF OPEN). The run before it, of commit b44d448, ended SIGNOFF FAIL because bench model called
the jitter bench with a function's old arguments at every corner; that jitter bench change was taken
out again. signoff starts up to eight bench runs at once, in the order of the locked rows, so the
three loop runs start first, and every other command bench runs at nice 10. CPU is what each bench
prints (its child processes, or ngspice's own figures), and wall time is that of its run folder.
None of these was measured alone, so each figure is higher than a run alone would give.

| Bench | CPU (core-minutes) typical, slow, fast | Wall (minutes) typical, slow, fast | Plan (core-minutes, alone) |
|---|---|---|---|
| loop (fit, calibration, preset run, settling and transistor runs) | 29.4, 28.4, 38.2 | 21, 20, 28 | 30 |
| of which the fit | 8.9, 9.3, 11.1 | | 10 |
| model (fit and cases) | 18.5, 18.7, 21.0 | 28, 28, 29 | 15 |
| of which the fit | 14.7, 15.3, 17.5 | | 10 |
| pd (fit, calibration, steps) | 17.3, 17.8, 25.8 | 14, 13, 14 | 18 |
| dco | 5.1, 5.6, 6.1 | 3, 4, 4 | 5 |
| divider (one process, no CPU printed) | | 5, 5, 6 | 3 |
| jitter, typical | 6.2 | 12 | 15 |
| logic, no corners (no CPU printed) | | 5 | 2 |

pd_offset's 30 samples print no CPU figure, and their time was not read for this table. The
run took 9 minutes less than that of 9475376 (2678 s). Bench pd at fast and bench divider end
together, about 35 minutes in; why the whole run was shorter was not traced. About 44 minutes remain of the
80 for the layout's configuration, the corrector's bench, the flow and four faults. The model bench's
fit is still over its 10 minutes (pending row `model`).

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
