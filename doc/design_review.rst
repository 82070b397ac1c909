.. ==============================================================================
.. design_review.rst  review findings of the woltile plan and their coverage
.. ==============================================================================

=========================
woltile design review
=========================

1. Findings
===========

The plan was reviewed before design work against the specification and the kit
notes. Each finding below names the case that failed, its severity, the fix
that the design carries, and the test or run that covers it. A finding whose
test is not built yet stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Equal-hertz bands with a 5-bit code leave gaps at the low bands, where
       one band step exceeds the fine span.
     - blocks band_overlap
     - 6-bit band code, nearer bracketing band by count, cal_fail on
       integrator saturation.
     - dco bench prints the overlap of every adjacent pair
       (``overlap_bNN_pct``) at 0 and 105 °C at every corner. The logic-bench
       case with the target at a band midpoint waits for the band search
       (pending ``band_search``).
   * - 2
     - A tt Tres window of 1.5 to 16 ps gives 2.2 ps at ss code 0 and 11.5 ps
       at ff code 127.
     - blocks tres_low, tres_high
     - tt targets of 1.2 ps and 18 ps, 7-bit code, base delay sized at ff.
     - tdc bench over all 128 codes at tt, ss and ff (rows tres_low,
       tres_high, tres_monotonic).
   * - 3
     - A one-step gear shift after lock lets the time error run to 470 ps and
       overflows the Tres accumulator.
     - blocks lock_typical, lock_corners
     - Staged gears with the integrator loaded from a 16-cycle mean, clamped
       Tres accumulator, resolution loop held for a window after a gear
       change.
     - Logic bench case (b): Tres code 127 with 7 flags in every window stays
       clamped. Transistor loop bench ``loop`` at tt. The model runs continued
       5 µs past the last gear wait for the model (pending ``model``).
   * - 4
     - With a 6.10 integrator the tracking integral gain rounds to zero, and a
       1/32 LSB error drifts 38 ps in 1000 cycles.
     - blocks tres_tracking
     - 6.14 integrator, top 10 fraction bits to the sigma-delta.
     - Logic bench case (c): a 1/32 LSB offset held for 4000 cycles in
       tracking. The negative frequency-offset variant is a listed miss.
   * - 5
     - A sigma-delta clocked from the second divider cell has unequal periods
       and locks its pattern near 1/3 and 2/3.
     - likely miss of jitter
     - Fixed divide-by-four of the ring clocks the modulator, with a
       Kogge-Stone adder.
     - Budget pytest of each N's period pattern (pending ``budget``).
   * - 6
     - A one-fin fine load gives 0.11 % only on a 0.3 mW ring, whose noise
       sends Tres past 12 ps.
     - blocks jitter
     - Ring sized for noise first (about 0.9 pF, at least 3.6 mW), fine units
       of about 1 fF.
     - dco bench prints ``ring_power_mw`` and ``fine_step_pct`` at 6.0 GHz.
       The budget pytest at -80 dBc/Hz waits for the budget (pending
       ``budget``).
   * - 7
     - At beta = 2^-7 the time error is near 1.2 ps and Tres sits at the
       bottom of its code, and flags come in bursts.
     - likely miss of tres_tracking
     - beta_t from the measured ring noise for a 2.5 ps time error, 7-bit Tres
       code, converged Tres as a 32-window mean.
     - Tracking run at every corner with white and flicker noise (pending
       ``tracking``).
   * - 8
     - Logic flop, clock insertion, ring start and divider ripple put the first
       edge of a relock 250 to 360 ps late.
     - likely miss of relock
     - Ring armed by the logic and fired by a reference edge inside the DCO,
       divider released by the ring, 3-bit start trim.
     - The loop bench measures the first time error at both trim ends on
       transistors. The model relock with the start offset swept over one DCO
       period waits for the model (pending ``model``).
   * - 9
     - A DVFS step that changes band and fine while running passes through
       faster bands (1.12 times the target).
     - likely miss of dvfs_lock, overshoot
     - DVFS is a stop and relock, and the band only changes while the ring is
       stopped low.
     - Transistor DCO stop and restart bench with a skewed band change
       (pending ``dco_restart``).
   * - 10
     - TDC decisions appear inside the logic's clock insertion, and an extra
       input register makes a limit cycle that satisfies a 4-sign-change lock
       rule.
     - likely miss of relock, dvfs_lock
     - Capture on the falling edge of clk_ref, lock after 2 sign changes with
       a sum within 16 in 16 cycles.
     - Transistor loop bench ``loop`` at tt, where the logic captures the
       transistor TDC on the falling edge. Flow hold slack with the input
       delays and the input-register fault wait for the flow (pending
       ``flow``, ``fault_logic``).
   * - 11
     - 400 to 600 BSIM-CMG devices at 1 ps steps cost 10 to 33 s a reference
       cycle, and the whole run overruns.
     - likely miss by time-out
     - At most 40 reference cycles in the transistor loop, the two-run form
       past 20 minutes a corner, and each bench prints its CPU time.
     - The loop bench prints ``cpu_s`` and ``cpu_per_cycle_s``.
   * - 12
     - Noise from PWL sources makes a 200,000-cycle tracking run quadratic in
       time.
     - likely miss by time
     - Noise drawn inside d_cosim from fixed seeds, tracking as its own bench.
     - 20,000- and 40,000-cycle runs (pending ``tracking``).
