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

The DCO's second cut is in the design: each stage tail is split into a static part, fed through a
10 kOhm and 33 pF filter (corner near 0.48 MHz) on the static line, and a code part on its own
small diode, the tails and mirrors are cascoded, the loads are twice the minimum length, and every
DAC switch is driven by a kit buffer sized with it, so all bits switch together
(`doc/notes/dco-second-cut.md`). No deck that holds the DCO carries a global node shunt any more;
their operating points come from start values on named nodes, and the loop bench's transistor
run falls back on start values written by ngspice from its own preset fit deck where the typed
ones miss (`doc/notes/loop-operating-point.md`).

Every figure below is from the schematics with estimated wire loads; there is no layout yet.
"CI run" is the clean-clone run of commit 7b731c6 (`bash .ci/run` with an empty HOME), which was
stopped by hand after 57 minutes because bench model had timed out at its 45 minutes at every
corner and the loop run at typical had stopped on its operating point (both since repaired, see
below), so that run gave no verdict. "settling run" and "transistor run" are the two runs of the
loop bench (`doc/notes/loop-cpu-time.md`), and "model" means the real-number model fitted on the
schematics at that corner by the bench itself. Every loop and detector figure is taken at the
keeper code that the logic's calibration picks around the model fitted at that corner (8, 10 and 7
at typical, slow and fast in the CI run). A row marked open stands in `signoff/pending` with its
reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.507 | 0.350 | 0.767 | bench dco, CI run | met |
| out_max | at least 1.6 GHz | 2.255 | 1.650 | 3.169 | bench dco, CI run | met |
| band_overlap (worst pair) | at least 20% | 29.8 | 34.0 | 26.1 | bench dco, CI run | met |
| code_margin | at least 32 | 137.8 | 70.2 | 64.1 | bench dco, CI run | met |
| carry_kick | at most 5 ps | 2.52 | 2.38 | 1.80 | bench dco, CI run | met |
| drift_reserve (project row) | at least 0 codes | -317 | -386 | -341 | bench dco, CI run | open |
| divider_count | 0 | 0 | 0 | 0 | bench divider, CI run | met |
| pd_offset (30 samples, keeper code 8) | at most 12 ps | 9.13 worst | | | bench pd_offset with mismatch, CI run | met |
| pd_lsb (every step, both signs) | 6.4 to 9.6 ps | 7.37 to 8.11 (code 8) | 7.82 to 8.58 (code 10) | 7.21 to 8.00 (code 7) | bench pd, CI run | met |
| lock_typical, lock | at least 20 cycles | 47 | 46 | 47 | settling run: schematic detector, DCO fitted, exact divider; CI run (slow, fast), typical by `signoff sim` on commit 0bac868, through the operating-point fallback | met |
| start_error | at least 40 ps | 49.9 | 54.0 | 48.1 | settling run | met |
| count_errors | 0 | 0 | 0 | 0 | transistor run: every block | met |
| sign_errors | 0 | 0 | 0 | 0 | transistor run, judged on the filter's move | met |
| period_jitter | at most 15 ps, in lock | 1.85 | 1.58 | 1.47 | transistor run, noiseless | met |
| model_agreement | at most 20% | 13.4 | 41.0 | 33.3 | model stepped 40 ps from the transistor run's state | open |
| retarget | at most 2 us | 1.025 | 1.185 | 0.815 | model; bench model by `signoff sim` on commit aac17fe (typical, slow) and 53bf5f8 (fast) | met |
| retarget_drift | at most 2 us | 1.045 | 1.205 | 0.925 | model, the same runs | met |
| acq_bandwidth | at most 10 MHz | 7.44 | 8.31 | 6.10 | model with the DCO's white jitter, fitted loop | met |
| gear_ratio | at most 0.8 | 0.573 | 0.555 | 0.586 | model with the DCO's white jitter, fitted loop | met |
| cold_start (stretch, slowest of five seeds) | | 190.0 us | 188.9 us | 187.7 us | model | printed |
| jitter (estimate) | at most 10 ps rms | 9.98 | | | estimate from .noise, the ISF, the bias lines' pushing and the linear loop, bench jitter by `signoff sim` on commits adee5f1 and 81dd6f4 | met |
| jitter_stretch (estimate) | at most 7 ps rms | 9.98 | | | the same run | printed |
| logic_failures, logic_cases | 0, at least 6 | 0, 29 | | | logic bench around the model, Verilator, Icarus and Yosys, CI run | met |
| loop power (half of the 30 mW goal) | | 10.81 mW | 10.44 mW | 17.74 mW | transistor run, every block | goal open |
| duty, flow rows | | | | | not built yet | open |

The jitter estimate is 9.98 ps at typical, within the specification's 10 ps: the bias lines
8.21 ps, DCO white 5.27 ps, detector 0.83 ps and sigma-delta 1.60 ps. The bench reads the bias
lines by the ring's own frequency pushing (-7.65 GHz/V of vpl at the lock point) times the lines'
noise from `.noise`. Before, it read them from a held stage at its static output, where the replica
cancels a bias move that the moving ring follows, and that reading gave 5.75 ps of the 8.01 ps that
the CI run printed (`doc/notes/jitter-budget.md`). Read correctly, the cut gave 20.58 ps, nearly
all of it the replica's load flicker and its reference branch on vpl. The replica is now eight half
stages wide, its amplifier's gate is filtered and the bias cell's mirror gate carries a capacitor,
which costs the DCO 2.49 mW at typical and 5.40 mW at fast (`doc/notes/jitter-dco-flicker.md`).
What remains of the bias lines is the replica's load and the DAC's own code and static paths.
The configuration's circuit fault ties the static line's filter capacitors to the diode's side of
the filter resistor (`tests/faults/filter_caps_on_diode.patch`), which reads 13.69 ps and fails
the jitter row (scratch clones of commits 084574d and cb2cc7c, bench jitter at typical).

The loop bench now steps the reference's edges 40 ps late from the transistor run's third compare
and runs 14 cycles, and the model is stepped the same way from the transistor run's own band,
code, frequency and first error. model_agreement fell from about 100% on the old 7 ps start error
to 13.4% at typical (met there) and 33% to 41% at fast and slow, and it still misses there, because the transistor DCO keeps creeping after the preset
fit's window, which the model does not carry (`doc/notes/loop-model-agreement.md`).

The model rows come from bench model run by `signoff sim` one corner at a time after the CI run: at typical and slow on commit aac17fe, and at fast on commit 53bf5f8, whose only change for that bench is the count of the noise deck's plots (bench model at fast had stopped on a log line that a note on stderr split). The fits took 24.1, 26.6 and 36.3 core-minutes at typical, slow and fast, against the 10 planned.

The model bench reads the loop's bandwidth by fitting the discrete loop's transfer, with the
gear's gains, the latency and the code path's settling, and one free detector-gain factor, to
every bin up to 20 MHz of the response to the reference's own jitter (`doc/notes/model-bandwidth.md`).
The DCO's white jitter in the model comes from 12 charge kicks and `.noise` at the lock points of
N = 8 and N = 16, with a power law in the ring frequency between them, so no band runs on another
band's noise (`doc/notes/jitter-budget.md`). The cold start runs over five seeds, and the figure
is the slowest.

The logic carries a drift across a band move as the start-up frequency of the lock point, so a
retarget after a move loads the table entry at today's drift and counts the new N only where that
entry's band can't hold it; a TARGET write ends a move. The retarget latches its target as it
begins. A move counts on the slow side of the target, so the output period never falls more than
1% below the target's while `locked` is low (0.4% at most in the drift cases). Lock is declared on
a 32-sample window with at most 16 saturated samples, a sign imbalance of at most 8 and a mean
within 2 LSB, which reports lock at 1.76 ps a period of DCO jitter where the old window never did.
The bias wait is eight time constants of the static line as measured (0.45 us, 360 reference cycles). Every
repair has a logic bench case that failed on a scratch copy without it
(`doc/notes/logic-sequencer.md`, `doc/notes/logic-band-move.md`,
`doc/notes/model-lock-detect-noise.md`).

The wait is enough at typical. In `make bias-startup` (commit 992dd18, schematic) the supplies rise
in 0.5 us, and when the first band count opens the static line is 0.226% below its settled value
and the ring runs 0.30% slow. The line settles with about 0.45 us rather than the filter's
0.33 us, because the static diode's own resistance sits in series with the filter, so that wait
of 264 cycles was about six real time constants; the sequencer now takes the measured 0.45 us, so
the wait is 360 cycles (`doc/notes/bias-startup.md`). That run holds the bias cell before its
mirror gate took 8.3 pF for the jitter, which starts 0.2 to 1.5 us later, and it has not been
repeated on the present cell.

Still open in this part of the work, each in `signoff/pending`: the bias cell's start-up, 0.2 to
1.5 us past the supply ramp since its mirror gate carries the capacitor, the bias start-up run on
that cell, the restart run on the analog top
(its deck has no operating point without the shunt yet), the model's DCO walk at slow (1.07% and 1.24% low in two bands), and the detector decks' own 1 Tohm
node shunt.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with the IHP SG13G2 kit in
`$PDK_ROOT`, ngspice, xschem, Verilator, Icarus and signoff installed). Each installs the Python
packages of `requirements.txt` and builds what it needs.

| Command | What it does |
|---|---|
| `make loop` | netlists the leaf cells, builds the logic's d_cosim library and runs the closed-loop bench at typical, its model fit included (about 40 minutes of wall time, four cores for the fit and then two) |
| `make test` | runs the tests: the logic's Verilator test and the measurement tests (pytest) |

`bash .ci/run` is what CI runs: the set-up, `make all`, `make test`, then `signoff run` on every
configuration in `signoff/`, and the list of open items. `make model` builds the closed-loop
real-number model (`model/`, around the logic of `rtl/`), which the benches `logic` and `model`
run. The plots are made by `tools/plot_dco.py`, `tools/plot_loop.py` and
`tools/plot_phase_noise.py` from a bench's run folder. Three transistor runs at typical stand outside CI:
`make loop-single` is the single long run of the whole loop (settling from a start error above
40 ps and 20 cycles held in lock, about 40 minutes of one core after its fit), `make retarget-run`
is the divider's restart on the analog top, and `make bias-startup` runs the DCO and its bias cell
from the supplies rising through the first band count (about 100 minutes of one core, beside a
settled run of 50). `make loop-single` ran once on the second cut (typical, schematic, commit
a20a497): from 47.3 ps it was within 20 ps from cycle 5 and held 36 of 41 cycles, with no count
error, 1.89 ps of period jitter and 10.81 mW; its judge counts 4 sign errors at errors 0.05 to
0.13 ps past the fit's detector zero (`doc/notes/loop-single-run.md`).

## CI time

The last clean-clone CI run that finished is that of commit 31c4555 (2307 s on 8 cores, SIGNOFF
OPEN), on the first-cut DCO. The run of commit 7b731c6, the first with the second cut, was stopped
by hand after 57 minutes (see Results). Its CPU figures are below, with those of 31c4555; each is
what the bench prints, measured with the other benches side by side on every core, so each is
higher than a run alone would give. signoff starts up to eight bench runs at once, in the order of
the locked rows, so the three loop runs start first, and every other command bench runs at nice 10.

| Bench | CPU (core-minutes) typical, slow, fast, 31c4555 | CPU typical, slow, fast, 7b731c6 | Plan (core-minutes, alone) |
|---|---|---|---|
| loop (fit, calibration, preset run, settling and transistor runs) | 21.1, 19.6, 27.8 | failed, 33.8, 49.4 | 30 |
| model (fit and cases) | 19.7, 19.8, 22.1 | timed out at 45 minutes | 15 |
| pd (fit, calibration, steps) | 18.2, 19.3, 30.9 | 24.1, 27.7, 36.2 | 18 |
| dco | 5.9, 6.4, 7.3 | 8.7, 9.4, 10.7 | 5 |
| jitter, typical | 7.0 | 13.7 | 15 |

Bench jitter now adds four DCO transients for the lines' pushing, two side by side, and the noise
deck has lost its per-line runs. By `signoff sim` at typical the bench took 16.7 core-minutes on
commit aacda7e against 10.9 on commit 0944a42, both beside another bench's runs. On commit adee5f1, with its lock point deck back on the default solver (KLU found no
operating point there), it took 10.1 core-minutes beside a dco run.

The loop run grew by four transistor cycles for the 40 ps phase step, and bench model by its
second noise point, so CI on the second cut is expected to run well past the 45 minutes planned
for today's rows; the bench model now has 100 minutes, and the fits' CPU stays an open item
(`model` in `signoff/pending`).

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
