Design review
=============

Before any circuit was designed, concrete cases were worked through the plan by calculation, from
the specification and the plan alone, and only faults shown by a failing case were kept. A second
pass over the plan added four cases (S1 to S4), and a review of the changes after the first loop
on transistors added five more (R1 to R5). A review of the logic, model and corners work, which
ran the logic bench with planted bugs in a scratch copy and CI once in a clean clone, added thirteen
(V1 to V12 and V2a). The table keeps each failing case, its severity, the fix, and the test or run that covers it. A case
marked *to come* has no test yet, and its part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No margin at the range ends: 0.67 GHz typical times 1.2 is 0.804 GHz at the fast corner,
       and N = 8 would lock on code 0 with nothing below it.
     - high
     - Typical output 0.6 to 2.3 GHz in eight 18% bands of 28% each, and the lock points of
       N = 8 and N = 16 at least 32 codes inside the code range.
     - bench ``dco``: rows out_min, out_max, code_margin; tuning-curve plot
   * - 2
     - A resistor-loaded CML ring barely tunes with tail current, so bands leave gaps and the
       fine gain is neither 0.05% nor constant.
     - high
     - PMOS triode loads held at 0.3 V swing by a replica stage, so frequency follows current.
     - bench ``dco``: rows band_overlap, code_margin; tuning-curve plot
   * - 3
     - Stacked CML latches lose their headroom at 1.71 V and -40 C, so the /2 stops.
     - high
     - One bipolar level in each latch, with an sg13_lv_nmos clock pair under the bipolar pairs,
       and at least 0.2 V across every tail.
     - development bench ``output_path`` at slow process, 1.71 V and -40 C; benches ``dco`` and
       ``divider``
   * - 4
     - The divider never runs a divide by 3, so a late modulus loop at N = 15 locks at the wrong
       frequency unseen.
     - high
     - The divider bench counts every N from 8 to 16 at its own frequency, driven by the real /2.
     - bench ``divider``: row divider_count
   * - 5
     - A skewed 255 to 256 carry passes through a wrong code and kicks the phase by 38 ps.
     - high
     - Band and code are registered in one bank of kit flip-flops beside the DAC on the rising
       edge of the reference, after the filter has settled in the half cycle before.
     - bench ``dco``: row carry_kick; flow slack rows *to come*
   * - 6
     - The bandwidth limit is not judged, and the bang-bang gain near lock raises a 6 MHz design
       to about 10.4 MHz.
     - high
     - Bandwidth means the closed-loop -3 dB frequency, designed for 4 MHz in acquisition and
       2 MHz in tracking.
     - rows acq_bandwidth and gear_ratio of bench ``model``, with the DCO's white jitter from
       the jitter bench in the model (``doc/notes/model-bandwidth.md``)
   * - 7
     - One long transistor run takes far over 30 minutes a corner.
     - high
     - The loop bench takes the two-run form unless a measured single run fits in 30 minutes.
     - the measured CPU time of a reference cycle (``doc/notes/loop-cpu-time.md``); bench ``loop``
   * - 8
     - Band search can end on code 511 of the wrong band, and a wrapping sum drops the frequency
       by 26% for a cycle.
     - high
     - Band search compares the neighbouring bands at mid code, and every sum of the
       filter saturates at 0 and 511.
     - Verilator filter test, cases for saturation at both ends; logic bench cases band_gap and
       code_ends
   * - 9
     - A retarget pull-in, saturated at 3.5 LSB, takes 81 to 195 cycles of the 200 allowed.
     - medium
     - While the detector is saturated the filter applies a fixed slew of 4 codes a cycle, about
       22 ps, and the integral moves at most 4 codes in one saturated run (R1).
     - Verilator filter test, slew case; row retarget of bench ``model``
   * - 10
     - Loss of lock fires on a normal retarget.
     - medium
     - A TARGET write clears locked and holds off loss of lock until the next lock.
     - logic bench cases retarget_slow and loss_relock
   * - 11
     - The band table goes stale as the tile warms, and a retarget starts 0.8% off.
     - medium
     - The integral is written back before each retarget and the new entry shifted.
     - row retarget_drift of bench ``model``; see S1 and S2
   * - 12
     - The detector row does not test the logic's calibration.
     - medium
     - The pd bench takes its keeper code from the logic's calibration around the fitted model.
     - row pd_lsb of bench ``pd``
   * - S1
     - Two retargets after a drift apply the drift twice: 10 to 12 to 10 loads 286 where 268 is
       right, 100 ps a cycle off, and the loop slips for good.
     - high
     - The start-up entries stay unchanged, and each retarget takes the drift from the settled
       integral against the current N's start-up entry and adds it to the new N's entry.
     - logic bench case retarget_drift (1.0 to 1.2 to 1.0 GHz after a 1% drift)
   * - S2
     - A retarget that lands more than 4 codes off (unequal drift of two bands) slews 22 ps a
       cycle against 30 ps of drift and never locks, while loss of lock is held off.
     - high
     - Every loaded entry lands within the 4-code slew (R3), and frequency acquisition is
       entered again on evidence that pull-in failed, never on a plain count (R2).
     - logic bench case unequal_drift; model entry-error cases of bench ``model``
   * - S3
     - The band chosen at start-up may not hold lock from -40 to 125 C, with about 1% of tuning
       left at the limit overlap.
     - medium
     - Measure the drift at fixed band and code over temperature and supply, and keep that
       drift in reserve at every N's lock code. Where no code can hold it, the logic moves the
       loop to the neighbouring band in lock when the integral comes within 9 codes of either
       end of the code range, and relocks there.
     - row drift_reserve of bench ``dco`` (missed: the drift is 21% to 29% of frequency, see
       ``doc/notes/dco-drift.md``); logic bench cases drift_move_n16, drift_move_n8 and
       drift_move_down (25% of drift in 1 ms, model at typical, see the design note on the
       band move)
   * - S4
     - locked rises before keeper calibration moves the code by tens of codes, so the tile runs
       on an overclocked, unlocked clock.
     - medium
     - The sequencer keeps its own internal lock; the locked port stays low and loss of lock
       held off until calibration ends and the loop has relocked in tracking.
     - logic bench case locked_low_in_cal
   * - R1
     - An entry 13 codes off leaves 9 codes beyond the slew. The saturated integral nulls it only
       after 107 cycles with the phase 1.8 ns off and settles near 255 cycles, past the 2 us row.
     - high
     - Every loaded entry lands within the 4-code slew at every corner, frequency acquisition
       hands over at 0.05%, and the integral moves at most 4 codes in one saturated run.
     - Verilator filter test of the saturated integral; model cases with entry errors of 4 and
       13 codes, first edge one output period early and late, in bench ``model``; row retarget
   * - R2
     - A fallback after 200 cycles abandons a retarget that is within 20 ps by cycle 157 and would
       lock near cycle 221.
     - high
     - The sequencer falls back on evidence only: a saturated run longer than an in-slew entry
       can give, or the counter reading an error beyond the slew.
     - logic bench case retarget_slow, which settles near cycle 180 and is not abandoned
   * - R3
     - Drift carried in codes lands about 4 codes off for each 1% of drift, because 1% is 19 codes
       near code 84 and 23 near code 443.
     - medium
     - Each table entry keeps its local slope from start-up, and the drift is carried as a
       fraction of frequency and converted back with the new entry's slope.
     - row retarget_drift; the fitted tables put both lock codes near mid-band, so the case with
       the lock codes at opposite ends of their bands is *to come*
   * - R4
     - A binary keeper bank on a fixed current spans at most 3.2 to 1, and a small shift of NMOS
       against PMOS drive uses up the window that the corners need.
     - medium
     - The keeper current is referenced to the bias cell and dominates the current that
       discharges r, and the bank steps by about 10% in ratio over about 4 to 1.
     - development bench ``pd_gain`` at three corners with the codes left at each end
       (``doc/notes/pd-keeper-bank.md``); row pd_lsb of bench ``pd``; the reference to the bias
       cell is not built, and three attempts are recorded in ``doc/notes/pd-bias-reference.md``
   * - R5
     - A DAC that settles within 0.7 ns removes at most 0.07% of the 0.5% between a held-code fit
       and the running loop, so acquisition would start 8 to 10 times outside the hand-over.
     - medium
     - The offset is located by short DCO runs at one code under the loop's conditions, and the
       preset, the model and the counter are fitted under those conditions.
     - ``doc/notes/loop-dco-settle.md`` with those runs; the transistor run of bench ``loop``
       started within 12.2 ps of lock at all three corners, with the register bank preset; row
       model_agreement of bench ``loop`` (missed, see ``doc/notes/loop-model-agreement.md``)
   * - V1
     - Benches model and pd shared one fit through files under ``build/fit``, keyed by a digest of
       the decks, so the second bench read the first one's results without simulating. The fit
       itself cost 75 to 87 core-minutes a corner.
     - high
     - Every bench fits what it uses in its own run folder: ``benches/model.py`` in its modes
       model, pd and loop. The fit reads the detector at the two keeper codes that calibration
       uses, by a short sweep and bisection rounds with its inputs driven as the loop drives them,
       and the DCO at mid code in every band and near the lock point of each N that the bench
       uses (every N in bench model, N = 16 in benches pd and loop), on the 100 MHz reference
       through the top's buffers.
     - each bench's log in CI prints its own fit and its CPU by part; the fit is still over its
       10 core-minutes (pending row ``model``)
   * - V2
     - CI took 112 minutes in its last recorded run and 143 in a clean clone, with the layout, the
       corrector, the flow and four faults still to come. The fit twice, the loop, 30 pd_offset
       samples of a 154 ns scan and the dco bench made most of it.
     - high
     - Budgets in core-minutes by bench; pd_offset bisects the sign flip over short transients
       inside one ngspice run; the dco bench reads only the codes its figures need, on a DCO
       without its register bank where no code step is judged; the loop bench uses the fit's DCO
       table and one preset run, and its transistor runs step at 50 points a DCO cycle; every
       other command bench runs at nice 10, so the loop's runs, which set CI's length, keep
       their cores.
     - README table of each bench's CPU at each corner and CI's wall time from one clean-clone run
   * - V2a
     - Benches put wall-clock time-outs on their own ngspice runs, so the loop and model benches
       failed under the load of the other benches and the same commit passed or failed with the
       machine's load.
     - high
     - ngspice runs are bounded by their transient length and ngspice's own limits; the bench's
       ``minutes`` in the configuration is the only time limit.
     - ``measure/ngspice.py`` (``run`` has no time-out); the same commit in clean-clone CI
   * - V3
     - The loop ran the detector at typed keeper codes (7, 10 and 6) while the logic's
       calibration picked 9, 12 and 9.
     - high
     - Every loop and detector deck takes the code that the logic's calibration picks around the
       model fitted at that corner; pd_offset runs the code calibration picks at typical.
     - bench ``loop`` prints the code and where it came from; bench ``pd``
   * - V4
     - sign_errors compared the phase error with the detector's output, with errors under 12 ps
       exempt, so a sign slip in the filter passed.
     - high
     - The transistor run records the filter's move each cycle and judges its sign against the
       phase error in every in-lock cycle, with no dead band beyond the detector's own zero, which
       the fit takes with the detector's inputs driven as the loop drives them.
     - row sign_errors; a deliberate filter sign slip as a patch in ``tests/``, run once on a
       scratch copy (``doc/notes/loop-sign-judge.md``)
   * - V5
     - The analog top had no count_clk and no divider restart, and the programme bits reached
       the divider mid-count; with the restart tied low a retarget after drift locked 2.45 us
       after the write.
     - high
     - count_clk leaves the output path through a kit buffer; the programme bits and the restart
       reach the divider from one register of kit flip-flops on ref_in, and the divider's TSPC
       cells hold the start of a count while restart is high.
     - logic bench cases; ``make retarget-run`` on transistors (``doc/notes/divider-restart-latency.md``,
       where the first fb edge lands 2.96 ns late, listed)
   * - V6
     - The frequency counter was a 16-bit incrementer at up to 1.65 GHz, which no flop of the
       kit closes.
     - medium
     - One toggle stage on count_clk and ripple stages above it, read after the gate settles.
     - logic bench case count_clk_domain; flow slack rows *to come*
   * - V7
     - Calibration and relock ran unsupervised: a 2% DCO step during calibration left the loop
       saturated for 200 us and reported success at the wrong code.
     - high
     - A trial that loses lock is repeated, and cal_failed rises after four failed trials.
     - logic bench case cal_dco_step
   * - V8
     - Drift was carried across a band change with the wrong sign, so a retarget after a -14%
       drift loaded band 4 about 93 codes off and needed a fallback search.
     - high
     - Where the loop has left its start-up band, the new N is counted directly.
     - logic bench case band_move_retarget
   * - V9
     - logic_cases counted cases attempted, retarget_slow accepted 2.1 us, and a drift carried in
       codes passed every case.
     - medium
     - logic_cases counts passed cases; entry cases with the first edge a period early and late;
       retarget_slow bounded at 2.0 us for settling and lock; a case with the lock codes at
       opposite band ends.
     - logic bench cases retarget_entries, retarget_slow and opposite_ends, the last failed once
       by a planted drift-in-codes patch on a scratch copy
   * - V10
     - Nothing detected a lost reference, and a target in a true band gap gave repeated
       fallbacks with no status bit.
     - medium
     - A watchdog in the count_clk domain clears locked when ref_in stops; a target with no lock
       code sets STATUS bit 7.
     - logic bench cases reference_stop and true_gap
   * - V11
     - Integrated jitter was 30.1 ps against 10: the tracking gear ran at 1.95 MHz and the DCO's
       bias flicker moves all four stages together.
     - high
     - The loop's gains normalised by the slope that the band table stores with each entry, with
       the acquisition gear at 8.5 MHz and tracking at 4.6 MHz (done); the estimate's bias
       copies held at their lines and its ISF sampled densely at the crossings (done); the DCO's
       second cut for noise (split tails on a filtered static line, loads with gate area, the
       replica's swing), tried once and not yet in the design.
     - bench ``jitter`` at typical (10.31 ps on commit d5b3418, row jitter listed; 7.59 ps on the
       second cut's first attempt, commit 637f4c6, not in the design); rows acq_bandwidth and
       gear_ratio, bench ``model`` at three corners on commit 05105af
   * - V12
     - model_agreement compared a transistor run that starts 0.7 code slow with a model stepped
       from lock, built from one keeper code's thresholds and no DAC settling.
     - medium
     - The model run starts from the transistor run's own band, code, frequency and first error,
       on the fit of that corner with an offset for each keeper code and the code path's settling.
     - row model_agreement at three corners
   * - W1
     - After a band move every retarget counted the new N directly, 27.95 us in band_move_retarget
       against the 2 us retarget row, and a TARGET write during a move waited for the move.
     - high
     - The drift is kept as the start-up frequency of the lock point and carried across moves; a
       retarget loads the table entry nearest the target at today's drift and counts only where
       that entry's band can't hold the carried code; a TARGET write ends a move.
     - logic bench cases band_move_retarget (settled 1.19 us after the write) and move_write
       (0.81 us), both failed on a scratch copy without the carry
   * - W2
     - The counted retarget read the live TARGET register and cleared the pending flag late, so a
       second write during the count loaded one target's code into another's band.
     - medium
     - The target is latched and the pending flag cleared as the retarget begins.
     - logic bench case retarget_twice (24.9 us without the latch, 3.26 us with it)
   * - W3
     - A move up counted the new band at code 256 and its fine counts above the guess, running the
       output 5 to 9% fast.
     - medium
     - Every count of a move lies on the slow side of the target: a band above from code 0, a
       second count for the band's own slope, fine counts below the guess.
     - shortest output period during each move in drift_move_n16, drift_move_n8, drift_move_down
       and drift_move_rate, at least 0.99 of the target's (0.918 to 0.988 before)
   * - W4
     - The bandwidth estimate read the first bin under 0.707 of the 0.78 MHz bin, so one noisy bin
       set acq_bandwidth and gear_ratio (2.06 MHz and 0.97 at slow with seeds 4 and 6).
     - medium
     - The reference's own noise stays the stimulus; the discrete loop (the gear's gains, one
       cycle of latency, the code path's settling and the divider's delay) is fitted with one
       detector-gain factor to every bin up to 20 MHz, runs that left lock are dropped, and the
       fitted loop's -3 dB point is reported.
     - tests of the fit on a synthetic transfer of known bandwidth in both gears; rows
       acq_bandwidth and gear_ratio, bench ``model`` at three corners
   * - W5
     - The bias wait of 32 cycles was one time constant of the DCO's static-line filter.
     - medium
     - A bias wait of eight time constants. It was first set from the filter's 0.33 us (264
       cycles); the line settles with about 0.45 us, because the static diode's 2.9 kOhm sits in
       series with the filter, and with 264 cycles vstat was 0.226% low when the first band count
       opened and within 1% from 67 cycles before it. The wait now takes the measured 0.45 us
       (360 cycles, 3.6 us).
     - logic bench case bias_wait; cold_start 2.3 us and then 0.96 us later; ``make bias-startup`` (supplies
       rising in 0.5 us through the first band count, typical, schematic, commit 992dd18)
   * - W6
     - The lock detector asked for 28 of 32 samples at magnitude 0 while the loop's own phase
       error in lock is 14 to 21 ps rms at slow and fast in the model.
     - high
     - A window of 32 with at most 16 saturated samples, a sign imbalance of at most 8 and a mean
       within 2 LSB, set from the phase error's spread at the slow fit's DCO jitter; calibration's
       own trial rule still fails at that noise.
     - logic bench case lock_noise (1.76 ps of DCO jitter) and the loop filter test; the model's
       cold start at three corners over five seeds is not run here
   * - W7
     - The model's DCO white jitter came from 6 kicks at the N = 8 lock point and was applied in
       every band, 1.76 ps a period at slow where N = 16 sees about 0.55 ps.
     - high
     - The jitter bench's 24 kicks at the lock points of N = 8 and N = 16, and a power law in the
       ring frequency between them in the model.
     - jitter note: both kick sets at three corners; bench ``model`` cold start over five seeds
       at three corners
   * - W8
     - model_agreement was read on the transistor run's 7.45 ps start error, inside the detector's
       first level, where one decision moves the figure by tens of percent.
     - medium
     - A 40 ps phase step in the reference's source from the third compare, four more cycles to
       settle, and the same step in the model from the same state.
     - row model_agreement, bench ``loop`` at three corners
   * - D1
     - The README called retarget, retarget_drift and the jitter estimate met without the restart
       latency or inside the estimate's spread, and gave first-cut DCO crossings as current.
     - medium
     - Each figure names its run and omissions.
     - README results table, crossings note
