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

Figures of commit 5ce969c, every block simulated from its schematic with estimated wire loads, no
layout yet, from its CI run (`bash .ci/run` in a fresh clone with an empty HOME), which ended
SIGNOFF FAIL after 6744 s. Three things failed that were not on the pending list: the dco bench at
fast passed its 30-minute time-out, and acq_bandwidth and gear_ratio missed at fast. The dco bench
now has a 60-minute time-out and the two rows stand in `signoff/pending`. The DCO figures at fast are
from the CI run of commit bc60530, whose DCO is the same. "settling run" and "transistor run" are the
two runs of the loop bench (`doc/notes/loop-cpu-time.md`), and "model" means the real-number model
fitted on the schematics at that corner by bench `model`. A row marked open stands in
`signoff/pending` with its reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.501 | 0.354 | 0.753 (bc60530) | schematic, bench dco | met |
| out_max | at least 1.6 GHz | 2.314 | 1.642 | 3.400 (bc60530) | schematic, bench dco | met |
| band_overlap (worst pair) | at least 20% | 28.9 | 33.2 | 24.6 (bc60530) | schematic, bench dco | met |
| code_margin | at least 32 | 181 | 54 | 97 (bc60530) | schematic, bench dco | met |
| carry_kick | at most 5 ps | 0.71 | 1.10 | 0.85 (bc60530) | schematic, bench dco | met |
| drift_reserve (project row) | at least 0 codes | -295 | -499 | -309 (bc60530) | schematic, bench dco | open |
| divider_count | 0 | 0 | 0 | 0 | schematic, bench divider | met |
| pd_offset (30 samples) | at most 12 ps | 8.75 worst | | | schematic with mismatch, bench pd_offset | met |
| pd_lsb (every step, both signs) | 6.4 to 9.6 ps | 6.50 to 7.00 (code 9) | 6.25 to 7.00 (code 12) | 5.75 to 6.25 (code 9) | keeper code from the logic's calibration around the model, steps on the schematic, bench pd | open |
| lock_typical | at least 20 cycles | 46 | | | settling run: schematic detector, DCO fitted, exact divider | met |
| lock | at least 20 cycles | 46 | 47 | 47 | settling run | met |
| start_error | at least 40 ps | 57.1 | 53.5 | 51.6 | settling run | met |
| count_errors | 0 | 0 | 0 | 0 | transistor run: schematic, every block | met |
| sign_errors | 0 | 0 | 0 | 0 | transistor run: schematic, every block | met |
| period_jitter | at most 15 ps, in lock | 0.72 | 0.85 | 0.67 | transistor run: schematic, every block | met |
| model_agreement | at most 20% | 92.2 | no figure | 122 | model against the transistor run | open |
| retarget | at most 2 us | 0.325 | 0.365 | 0.325 | model | met |
| retarget_drift | at most 2 us | 0.345 | 0.355 | 0.315 | model | met |
| acq_bandwidth | at most 10 MHz | 4.47 | 9.12 | 17.06 | model with the DCO's white jitter | open |
| gear_ratio | at most 0.8 | 0.63 | 0.73 | 1.19 | model with the DCO's white jitter | open |
| cold_start (stretch) | | 193 us | 500 us | out of lock | model | printed |
| jitter (estimate) | at most 10 ps rms | 30.1 | | | estimate from .noise, the ISF and the linear loop, bench jitter | open |
| logic_failures, logic_cases | 0, at least 6 | 0, 14 | | | logic bench around the model, Verilator and Icarus | met |
| loop power (half of the 30 mW goal) | | 10.64 mW | 10.09 mW | 17.30 mW | transistor run: schematic, every block | goal open |
| duty, flow rows | | | | | not built yet | open |

The divider now drives fb through a kit buf_8. Before, fb reached the detector's input buffer with
44 ps edges against ref's 24 ps, and that buffer's delay grows about 0.6 ps for every ps of input
edge, so the detector's zero in the loop lay 13, 23 and 6 ps early at typical, slow and fast. With
the driver it lies within 4.5 ps at every corner (`doc/notes/loop-model-agreement.md`). The
transistor run now stays within 20 ps in all 12 cycles at slow and fast (largest 19.3 and 19.7 ps)
and peaks at 20.7 ps in cycle 2 at typical, and model_agreement fell from 365% to 92% at typical.
The new fb delay also moved the model's calibration from keeper code 8 to 9 at typical and fast,
where the steps at fast fall to 5.75 ps, and at fast the model's bandwidth case now reads past a
peak near 15 MHz (both listed). The jitter estimate on the cascoded DAC is 30.1 ps rms, most of it
DCO flicker (`doc/notes/jitter-dco-flicker.md`).

The loop bench now runs as the model bench's mode loop. It fits the model at the corner in its own
run, runs the logic's keeper calibration around it, and runs every loop deck at the code that
calibration picks. It judges sign_errors on the correction that the logic's filter applies, and
starts the model's phase step from the transistor run's own state. Its first run at typical
(commit 905194c with the model bench of the fit branch, schematic, keeper code 9) gives lock_cycles
47, start_error 56.2 ps, count_errors 0, period_jitter 0.82 ps and 10.66 mW, as above. The new
judge finds one wrong cycle at +2.89 ps, where the detector already reads fb early while the fit
puts its zero at +1.50 ps (note "Sign of the correction in the transistor run"), and
model_agreement is 67.5%, set by the transistor DCO's creep after the preset fit (note "Model
agreement on the phase step", section "Started from the transistor run's state"). Both figures
come from that run's recorded data with the bench's decoding and model step fixed after it. Slow
and fast were not run in this form.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with the IHP SG13G2 kit in
`$PDK_ROOT`, ngspice, xschem, Verilator, Icarus and signoff installed). Each installs the Python
packages of `requirements.txt` and builds what it needs.

| Command | What it does |
|---|---|
| `make loop` | netlists the leaf cells, builds the logic's d_cosim library and runs the closed-loop bench at typical, its model fit included (about an hour of wall time on two cores on a loaded machine) |
| `make test` | runs the tests: the logic's Verilator test and the measurement tests (pytest) |

`bash .ci/run` is what CI runs: the set-up, `make all`, `make test`, then `signoff run` on every
configuration in `signoff/`, and the list of open items. `make model` builds the closed-loop
real-number model (`model/`, around the logic of `rtl/`), which the benches `logic` and `model`
run. The plots are made by `tools/plot_dco.py`, `tools/plot_loop.py` and
`tools/plot_phase_noise.py` from a bench's run folder.

In the CI run of commit 5ce969c the benches ran side by side on 8 cores. Set-up, build and tests
took about a minute and a half, and sign-off 111 minutes. From the benches' own logs, the loop took 72.3, 71.8 and 89.1 core-minutes and 68.8, 68.7 and 81.4 minutes of
wall time at typical, slow and fast. The shared fit of benches model and pd took 75, 87 and 74
core-minutes at typical, slow and fast (4515, 5247 and 4467 s of ngspice), and bench pd 12, 18 and
12 core-minutes after it, in 69, 48 and 9 minutes of wall time (at typical and slow mostly waiting
for the fit). The jitter bench took 32.5 minutes of wall time, and the dco bench 29 and 28 minutes at
typical and slow at the end of the run, while at fast it passed its 30-minute time-out. A pd_offset
sample takes about 3.3 core-minutes (single run), 30 of them in CI. The same runs cost about half this
CPU time in the CI run of commit bc60530 (loop 42.6 core-minutes at typical, model 41.8), so the same
work took about twice the CPU time on this machine on this day, and the 80-minute budget was missed by
32 minutes. Benches model, pd and loop now make their own fit in their own run folder
(`doc/notes/model-fit.md`). Their time-outs are 45, 55 and 120 minutes, about three times their CPU
budgets, and jitter and dco keep 60.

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
