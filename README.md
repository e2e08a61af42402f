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
The detector's generator pair and its keeper banks are drawn in Magic and simulated as extracted;
every other cell is a schematic.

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
(`doc/notes/dco-second-cut.md`). The swing replica is eight half stages wide with its amplifier's
gate filtered, and the bias cell's mirror gate carries 8.3 pF, because the ring's frequency follows
the bias lines' noise (`doc/notes/jitter-dco-flicker.md`). No deck that holds the DCO carries a
global node shunt; their operating points come from start values on named nodes, and the loop
bench's transistor run falls back on start values written by ngspice from its own preset fit deck
where the typed ones miss (`doc/notes/loop-operating-point.md`).

The detector's generator pair and keeper banks are simulated as extracted from their layout in
every bench that holds the detector (loop, pd, pd_offset and the fits of the detector); every other
cell is a schematic with estimated wire loads. "CI run" is the clean-clone run of commit fcd1875
(`bash .ci/run` with an empty HOME). That run shared the machine with four other jobs and took
8285 s, and bench model at every corner and bench pd at slow and fast ran out of their time in it,
so it ended SIGNOFF FAIL on those time-outs alone. The figures of those two benches come from the
clean-clone run of commit 37d8379 (the same cells, with the sequencer's first timing repairs in the
logic), whose IP configuration ended SIGNOFF OPEN with every other figure as in the table, and the
table says so. The plots come from the run of commit b60971e.
"settling run" and "transistor run" are the two runs of the loop bench
(`doc/notes/loop-cpu-time.md`), and "model" means the real-number model fitted at that corner by
the bench itself. Every loop and detector figure is taken at the keeper code that the logic's
calibration picks around the model fitted at that corner: 8, 10 and 7 at typical, slow and fast on
the extracted core (8, 11 and 7 on the schematic). A row marked open stands in `signoff/pending`
with its reason.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| out_min | at most 0.8 GHz | 0.501 | 0.346 | 0.762 | bench dco | met |
| out_max | at least 1.6 GHz | 2.247 | 1.647 | 3.160 | bench dco | met |
| band_overlap (worst pair, share of the narrower band) | at least 20% | 29.8 | 33.9 | 26.0 | bench dco | met |
| code_margin | at least 32 | 148.9 | 64.4 | 56.6 | bench dco | met |
| carry_kick | at most 5 ps | 2.41 | 3.10 | 1.50 | bench dco | met |
| drift_reserve (project row) | at least 0 codes | -302 | -377 | -328 | bench dco | open |
| divider_count | 0 | 0 | 0 | 0 | bench divider | met |
| pd_offset (30 samples, keeper code 8) | at most 12 ps | 10.875 worst | | | bench pd_offset with mismatch, extracted core | met |
| pd_lsb (every step, both signs) | 6.4 to 9.6 ps | 7.24 to 7.65 (code 8) | 8.04 to 8.34 (code 10) | 6.93 to 7.60 (code 7) | bench pd, extracted core; slow and fast from the run of 37d8379 | met |
| lock_typical, lock | at least 20 cycles | 47 | 46 | 46 | settling run: extracted detector core, DCO fitted, exact divider | met |
| start_error | at least 40 ps | 52.1 | 53.6 | 54.8 | settling run | met |
| count_errors | 0 | 0 | 0 | 0 | transistor run: every block, detector core extracted | met |
| sign_errors | 0 | 0 | 0 | 0 | transistor run, judged on the filter's move | met |
| tda_offset (the drawn pair, 30 samples, keeper code 8) | at most 8 ps | 14.625 worst (4 over) | 21.375 worst (10 over) | 11.375 worst (3 over) | bench tda of `signoff/tda.toml`, extracted pair with its input buffers; slow and fast are the project row tda_offset_extremes | open |
| period_jitter | at most 15 ps, in lock | 1.84 | 1.73 | 1.38 | transistor run, noiseless | met |
| model_agreement | at most 20% | 17.9 | 35.0 | 12.4 | model stepped 40 ps from the transistor run's state, extracted core | open |
| retarget | at most 2 us | 0.895 | 1.125 | 0.855 | model, run of 37d8379 (extracted core, the sequencer's repaired timing), whose divider restarts with no latency; with the first fb edge 2.96 ns late, as on transistors, a hand run of this case gave 1.874 us at typical (commit 39fd8a6, the logic bench's typical parameters), and slow and fast were not run with it (`divider_restart_latency`) | met |
| retarget_drift | at most 2 us | 0.965 | 1.075 | 0.865 | model, run of 37d8379, with the same restart; with the first fb edge 2.96 ns late the same hand run gave 1.944 us at typical (the worse of +1% and -1%), and slow and fast were not run with it (`divider_restart_latency`) | met |
| acq_bandwidth | at most 10 MHz | 7.24 | 3.67 | 5.36 | model with the DCO's white jitter, fitted loop, run of 37d8379 | met |
| gear_ratio | at most 0.8 | 0.543 | 0.570 | 0.605 | model with the DCO's white jitter, fitted loop, run of 37d8379 | met |
| cold_start (stretch, slowest of five seeds) | | 191.1 us | 189.4 us | 188.7 us | model, run of 37d8379 | printed |
| jitter (estimate) | at most 10 ps rms | 9.98 | | | estimate from .noise, the ISF, the bias lines' pushing and the linear loop, bench jitter | not shown met |
| jitter_stretch (estimate) | at most 7 ps rms | 9.98 | | | the same run | printed |
| logic_failures, logic_cases | 0, at least 6 | 0, 29 | | | logic bench around the model, Verilator, Icarus and Yosys | met |
| loop power (half of the 30 mW goal) | | 13.34 mW | 13.48 mW | 23.19 mW | transistor run, every block | goal open |
| duty, flow rows | | | | | not built yet | open |

In the run of commit b60971e acq_bandwidth read 6.70, 5.38 and 5.44 MHz and gear_ratio 0.536,
0.575 and 0.562. The only change to the model's inputs since is the fitted DCO jitter in its sixth
digit (0.772778 against 0.772776 ps at typical, from the kick runs' solver), so the figures move by
about 5% with the same seeds on a change that small (`bandwidth_estimate` in `signoff/pending`).

The jitter estimate is 9.98 ps at typical, 0.02 ps under the specification's 10 ps. The same bench
with its kicks in four runs of 6 reads 10.07 ps, so the estimate's spread is larger than its margin
and the row is not shown met (`jitter_kick_placement`). Its terms are the bias lines 8.21 ps, DCO
white 5.27 ps, sigma-delta 1.60 ps and detector 0.83 ps (`doc/notes/jitter-budget.md`).
The bench reads the bias lines by the ring's own frequency pushing (-7.59 GHz/V of vpl at the
lock point on the narrow replica) times the lines' noise from `.noise`. It read them before from a
held stage at its static output, where the replica cancels a bias move that the moving ring
follows, and on the narrow replica that reading gave 8.01 ps where the pushing gives 20.58 ps.
The wide replica takes most of the replica's load and sink noise off vpl, at 2.5 mW at typical and
5.4 mW at fast, so the loop now draws 23.2 mW at fast. The planted circuit slip, the static line's
filter capacitors tied to the unfiltered side, reads 13.69 ps in the CI run's fault check.

The loop bench steps the reference's edges 40 ps late from the transistor run's third compare and
runs 14 cycles, and the model is stepped the same way from the transistor run's own band, code,
frequency and first error. model_agreement reads 17.9% and 12.4% at typical and fast and 35.0% at
slow in the CI run on the extracted core (10.9%, 9.6% and 22.2% on the schematic detector in the
run of commit b60971e), so the row stays open at slow, where the transistor DCO keeps creeping
after the preset fit's window, which the model does not carry (`doc/notes/loop-model-agreement.md`).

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

## Layout

The detector core is the one layout of the IP. `layout/tda.tcl` (`make layout`) places the kit's
devices from its Magic generators and draws every wire at fixed coordinates: the output generator
(tda_generator, 15.8 by 20 um) and its keeper bank (keeper_bank, 18.39 by 20 um), which abut, and
the pair (tda_pair), which mirrors both about the axis and puts the two input buffers under a
4.8 um channel for the input wires (`doc/notes/tda-layout.md`). Both leaf cells and the pair are
DRC clean in the kit's deck and match their schematics in LVS. `signoff/rufous_tick.toml` gives the
two leaf cells their layouts, so the loop, pd and pd_offset benches and every fit of the detector
simulate the extracted core, and `signoff/tda.toml` judges the pair itself with bench tda.

![The generator pair as drawn: keeper banks outside, generators with their 80 fF caps on r beside the axis, input buffers below](doc/plots/tda_layout.png)

The picture is made by `tools/plot_layout.py` from `build/layout/tda_pair.gds`.

The extracted pair misses its offset row: in the CI run bench tda reads 14.6 ps worst of 30
samples at typical (4 over 8 ps), 21.4 ps at slow (10 over) and 11.4 ps at fast (3 over), against
10.4 ps at typical on the schematics, and 0.125 ps without mismatch at every corner (`signoff sim`
on the tree of commit 1538a46). Both leaf cells and the pair are DRC clean and match in LVS in that
run, and the planted layout slip (a keeper drain wired to s) is caught by LVS. The whole detector's
offset, which includes that pair, stays within its 12 ps on the extracted core (bench pd_offset,
10.9 ps worst of 30 samples at typical in the CI run). The extracted core moved the calibrated gain
at slow only: calibration picks code 8 at typical and 7 at fast as on the schematic, and 10 at slow
against 11, one step of about 10% of the gain (which of the extracted loads moves it was not
traced). At typical every step lies between 7.24 and 7.65 ps (7.37 to
8.11 ps on the schematic).

## The logic's flow

`make flow` takes the logic of `rtl/` through the kit's stock OpenROAD-flow-scripts
(`flow/run.sh`, `flow/config.mk`, constraints in `flow/constraints.sdc`) into `build/flow/`, and
then times the routed design at the kit's slow and fast corners, one corner at a time, with a 5%
derate. The constraints time the half-cycle paths from the falling edge of ref_in as they run, the
counter's ripple stages as generated clocks, and band and code against the next rising edge with an
output delay for the kit buffers and the register bank's setup (`doc/notes/logic-constraints.md`).
No run has finished yet, so the flow is not a bench in CI and its three rows stand open in
`signoff/pending`. The first run synthesised about 37,000 cells, mostly wide products written at their result's
width, and was stopped after 80 core-minutes, 60% through the detailed router's first pass, against
the 15 planned (`doc/notes/logic-flow.md`). After its clock tree, with placement parasitics and the
5% derate, setup read -18.74 ns at slow and -6.52 ns at fast, and hold +0.255 and +0.097 ns. Read before layout at slow, the loop's half cycle from the detector sample through
the filter and the modulator to code is about 20 ns long, against 5 ns
(`doc/notes/logic-slow-timing.md`). The sequencer, the output clock's domain and the register block
now meet their constraints before layout (attempt 1); the filter's part of that attempt is recorded
and not in the design (`doc/notes/logic-timing-repair-filter.md`).

The planted logic slip gives the loop filter's proportional term the wrong sign, so that outside
saturation the fast path moves the code away from the phase error. The loop still pulls in, but the
logic bench reads 20 failures on a scratch copy: in cold_start the phase error at 400 us is 30.5 ps
against 20 ps and the sequencer falls back once to band search, retarget_slow settles in 5.7 us,
and calibration fails in cal_success.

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
run, `make layout` draws the detector core into `build/layout/`, and `make flow` runs the logic's flow. The plots are made by
`tools/plot_dco.py`, `tools/plot_loop.py` and `tools/plot_phase_noise.py` from a bench's run
folder, and the layout's by `tools/plot_layout.py`. Three transistor runs at typical stand outside CI:
`make loop-single` is the single long run of the whole loop (settling from a start error above
40 ps and 20 cycles held in lock, about 40 minutes of one core after its fit), `make retarget-run`
is the divider's restart on the analog top, and `make bias-startup` runs the DCO and its bias cell
from the supplies rising through the first band count (about 100 minutes of one core, beside a
settled run of 50). `make loop-single` ran once on the second cut (typical, schematic, commit
a20a497): from 47.3 ps it was within 20 ps from cycle 5 and held 36 of 41 cycles, with no count
error, 1.89 ps of period jitter and 10.81 mW; its judge counts 4 sign errors at errors 0.05 to
0.13 ps past the fit's detector zero (`doc/notes/loop-single-run.md`).

## CI time

The clean-clone CI run of commit d1a3cf1, which changed only documents after 39fd8a6 and so runs
the cells and logic of commit 37d8379, took 4071 s (SIGNOFF OPEN for both configurations, with the
same open rows): 3302 s for the IP's spec check, 408 s for its fault check and about 5 minutes for
the tda configuration, with nothing else on the machine. That is still past the 45 minutes planned.
The clean-clone CI run of commit 37d8379 took 6489 s (SIGNOFF OPEN for both configurations): 5343 s
for the IP's spec check, whose first 20 minutes shared the machine with a run of the logic's flow,
555 s for its fault check (bench jitter and the logic bench on their patched copies), and about 17
minutes for the tda configuration. That is within the 120 minutes that land and far past the 45
planned (`ci_wall_time` in `signoff/pending`).
The clean-clone CI run of commit fcd1875, the first with the extracted detector core and the pair's
configuration, took 8285 s: it shared the machine with four other jobs of about two cores each,
so benches ran at a third to a half of their usual speed, bench model ran out of its 100 minutes at
every corner and bench pd out of its 55 at slow and fast, and its times are no measure of the
benches. Its tda configuration took 13 minutes for 90 runs of the pair (spec check 785 s, DRC, LVS
and extraction under a minute), and its fault check of the IP 724 s.
The clean-clone CI run of commit d4de460 took 3292 s on 8 cores (SIGNOFF OPEN): 2823 s for the
spec check, 417 s for the fault check, which runs bench jitter again on the patched copy, and about
a minute for the set-up, `make all` and `make test`. The best run is still that of commit b60971e,
3043 s (2635 s and 362 s). Both are past the 45 minutes planned for today's rows, and after three
recorded attempts the miss stands in `signoff/pending` as `ci_wall_time` until the whole
specification is built. signoff starts up to eight bench runs at once, in the order of the locked
rows, so the three loop runs start first, and every other command bench runs at nice 10. The CPU
figures below are what each bench prints, measured with the other benches side by side on every
core.

| Bench | CPU (core-minutes) typical, slow, fast, b60971e | CPU, 7f3ac42 | CPU, d4de460 | Plan (core-minutes, alone) |
|---|---|---|---|---|
| loop (fit, calibration, preset run, settling and transistor runs) | 33.9, 31.6, 44.9 | 46.1, 44.7, 61.1 | 38.9, 36.3, 51.8 | 30 |
| model (fit and cases) | 27.4, 28.2, 29.7 | 33.5, 33.7, 37.5 | 29.5, 30.1, 33.2 | 15 |
| pd (fit, calibration, steps) | 18.2, 18.8, 27.0 | 23.6, 22.9, 33.1 | 20.1, 20.1, 33.7 | 18 |
| dco | 7.0, 6.9, 8.9 | 8.2, 8.1, 10.0 | 7.9, 7.9, 10.1 | 5 |
| divider | not printed | 6.7, 5.5, 6.6 | 6.7, 6.2, 7.2 | |
| jitter, typical | 13.5 | 15.8 | 13.3 | 15 |
| jitter on the fault's copy, alone on the machine | 9.9 in 6.0 min | 11.7 in 5.8 min | 14.2 in 6.9 min | |

The third attempt (commit 7f3ac42) put the dco, divider and jitter benches' transient decks on KLU
(bench dco 6.31 against 7.12 core-minutes at typical, the two run side by side, with the same
figures), ran the divider's N side by side (its one process had ended the spec check of b60971e 3.2 minutes after
every other bench) and the jitter bench's line noise beside its kicks (5.2 minutes alone at 15:35
against 6.0 in the fault check of b60971e), and gave bench pd's steps and bench model's fit more
workers; those two counts went back in commit d4de460. Neither run came in under b60971e. The last
row shows why the runs cannot be set against each other: the same jitter run on the same code,
alone on the machine, took 11.7 core-minutes in one run and 14.2 an hour later, so this machine's
speed moved by about a fifth within the afternoon, more than any of the changes saves. The loop
benches' figures include the fit and calibration (`doc/notes/loop-cpu-time.md`).

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at every corner
and holds each figure to the specification's limits. There are two configurations: the IP
(`signoff/rufous_tick.toml`, with `signoff/rufous_tick.limits.toml`) and the drawn generator pair
(`signoff/tda.toml`, with `signoff/tda.limits.toml`), each limits file an unchanged copy of the
locked one. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every
part not built yet, with its reason. CI prints that list on every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `layout/` | the detector core's Magic script |
| `spice/` | hand-written subcircuits above the leaf cells |
| `benches/` | ngspice decks and command benches that signoff runs |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `measure/` | waveform measurements used by the benches, with tests in `tests/` |
| `doc/` | design review, design notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
