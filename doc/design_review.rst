Design review
=============

Before any circuit was designed, concrete cases were worked through the plan by calculation, from
the specification and the plan alone, and only faults shown by a failing case were kept. A second
pass over the plan added four cases (S1 to S4). The
table keeps each failing case, its severity, the fix, and the test or run that covers it. A case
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
     - rows acq_bandwidth and gear_ratio of the model *to come*
   * - 7
     - One long transistor run takes far over 30 minutes a corner.
     - high
     - The loop bench takes the two-run form unless a measured single run fits in 30 minutes.
     - the measured CPU time of a reference cycle (``doc/notes/loop-cpu-time.md``); bench ``loop``
   * - 8
     - Band search can end on code 511 of the wrong band, and a wrapping sum drops the frequency
       by 26% for a cycle.
     - high
     - Band search compares the neighbouring bands at mid code (*to come*), and every sum of the
       filter saturates at 0 and 511.
     - Verilator filter test, cases for saturation at both ends; band search *to come*
   * - 9
     - A retarget pull-in, saturated at 3.5 LSB, takes 81 to 195 cycles of the 200 allowed.
     - medium
     - While the detector is saturated the filter applies a fixed offset of 4 codes, about
       22 ps a cycle, with the integral held.
     - Verilator filter test, slew case; row retarget of the model *to come*
   * - 10
     - Loss of lock fires on a normal retarget.
     - medium
     - A TARGET write clears locked and holds off loss of lock until the next lock.
     - logic bench *to come*
   * - 11
     - The band table goes stale as the tile warms, and a retarget starts 0.8% off.
     - medium
     - The integral is written back before each retarget and the new entry shifted.
     - row retarget_drift *to come*; see S1 and S2
   * - 12
     - The detector row does not test the logic's calibration.
     - medium
     - The pd bench takes its keeper code from the logic's calibration around the fitted model.
     - row pd_lsb *to come*
   * - S1
     - Two retargets after a drift apply the drift twice: 10 to 12 to 10 loads 286 where 268 is
       right, 100 ps a cycle off, and the loop slips for good.
     - high
     - The start-up entries stay unchanged, and each retarget takes the drift from the settled
       integral against the current N's start-up entry and adds it to the new N's entry.
     - logic bench case 1.0 to 1.2 to 1.0 GHz *to come*
   * - S2
     - A retarget that lands more than 4 codes off (unequal drift of two bands) slews 22 ps a
       cycle against 30 ps of drift and never locks, while loss of lock is held off.
     - high
     - The integral moves slowly while saturated, and frequency acquisition is entered again
       when no lock follows a TARGET write within a set count.
     - model case with unequal band drift *to come*
   * - S3
     - The band chosen at start-up may not hold lock from -40 to 125 C, with about 1% of tuning
       left at the limit overlap.
     - medium
     - Measure the drift at fixed band and code over temperature and supply, and keep that
       drift in reserve at every N's lock code.
     - DCO drift row *to come*
   * - S4
     - locked rises before keeper calibration moves the code by tens of codes, so the tile runs
       on an overclocked, unlocked clock.
     - medium
     - The sequencer keeps its own internal lock; the locked port stays low and loss of lock
       held off until calibration ends and the loop has relocked in tracking.
     - logic bench case *to come*
