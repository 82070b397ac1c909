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
       clamped. The gear shifts past cycle 65 run in the model bench and in
       the logic bench, not in the 40-cycle transistor loop, which ends in the
       second gear. Model bench ``hold_nNN_dt_max_ps`` and
       ``hold_nNN_unlocked_cycles``: after each DVFS step, from the first
       shift into tracking over at least 5 µs with loss of lock enabled.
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
     - Budget pytest of each N's pattern at fractions k/3 ± 8/1024, within
       0.5 ps (worst 0.40 ps at N = 8). Clocked by the second divider cell
       (4, 4 and 7 DCO cycles) the pattern gives 1.71 ps at N = 15 and fails
       the same test.
   * - 6
     - A one-fin fine load gives 0.11 % only on a 0.3 mW ring, whose noise
       sends Tres past 12 ps.
     - blocks jitter
     - Ring sized for noise first (about 0.9 pF, at least 3.6 mW), fine units
       of about 1 fF.
     - dco bench prints ``ring_power_mw`` and ``fine_step_pct`` at 6.0 GHz.
       The jitter bench at tt gives -98.2 dBc/Hz at 1 MHz and 0.343 ps rms.
       The budget pytest at -80 dBc/Hz gives 6.4 ps at shift 6 against about
       10 ps, a listed miss (pending ``budget_minus80``).
   * - 7
     - At beta = 2^-7 the time error is near 1.2 ps and Tres sits at the
       bottom of its code, and flags come in bursts.
     - likely miss of tres_tracking
     - beta_t from the measured ring noise for a 2.5 ps time error, 7-bit Tres
       code, converged Tres as a 32-window mean.
     - ``tracking`` bench at every corner with white and flicker noise,
       printing the per-window flag counts, the clipped windows and the
       converged Tres against 1.5·σΔt (row tres_tracking).
   * - 8
     - Logic flop, clock insertion, ring start and divider ripple put the first
       edge of a relock 250 to 360 ps late.
     - likely miss of relock
     - Ring armed by the logic and fired by a reference edge inside the DCO,
       divider released by the ring, 3-bit start trim.
     - The loop bench measures the first time error at both trim ends on
       transistors. Model bench ``relock_lateP_ns``: relock with the first
       edge 25 to 100 % of a DCO period late, and ``cal_nNN_first_error_ps``
       for the start from every entry.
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
       transistor TDC on the falling edge. The ``flow`` bench times the TDC
       inputs with their input delays against the falling edge at the slow
       and fast corners (rows setup_slack and hold_slack). The fault
       ``fault_logic`` adds an input register and fails the logic bench.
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
     - ``tracking`` bench: 10,000- and 20,000-cycle runs, ``timing_ratio``
       at most 2.2, with the CPU time of the added cycles printed. A fixed
       start cost of each run pulls the ratio down, so the pair bounds the
       growth of the cost only loosely.

2. Second review
================

A second reading of the plan against the specification gave six more cases,
found by hand and not simulated. The table below gives each case that held,
its state in the design, and the test or run that covers it or will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - R1
     - A binary band search that starts at band 32 drives the ring to about
       6.9 GHz at band 48, which the divider is only required to count up
       to 6.2 GHz, so a dropped edge sends the search to a wrong band.
     - likely miss of cold start
     - The band search steps upward, from band 0 for N = 8 and from the
       previous N's band after that, and ends at the first band that counts
       past the target, so the ring runs at most one band above 6.0 GHz.
       The transistor divider counts correctly at 10 GHz, above the top band
       at ff (9.56 GHz at 0 °C), at tt, ss and ff.
     - Logic bench case (f): the ring never runs above 6.019 GHz in a cold
       start (one band step above 6.0 GHz is 6.095 GHz). Divider bench
       ``fmax_n15_ghz`` and ``fmax_n8_ghz`` at every corner.
   * - R2
     - The fine span of about 7 % cannot hold a band chosen at one supply and
       temperature when the supply moves 5 % or the die heats, because a
       lightly starved ring follows its supply.
     - likely miss in the field
     - Not fixed. The band table at 0 and 105 °C shows the size of the
       temperature drift at fixed band.
     - dco bench ``fixed_*`` figures at every corner and both temperature
       ends. The drift stays a limit of the product (pending
       ``review2_fine_range``).
   * - R3
     - A 7 mV supply step in tracking moves the ring about 1 %, which the
       tracking gear cannot follow, and no block returned to a fast gear.
     - likely miss in the field
     - On loss of lock the loop filter returns to the first gear with the
       ring running. A new band search on fine saturation waits for the
       sequencer.
     - 1 % frequency step in tracking in the model bench (``step1_*``). The
       loop slips cycles without a loss of lock (pending
       ``review2_supply_step``).
   * - R4
     - An offset of the flag arbiter against the centre one moves the
       converged Tres, by 33 % for a 2.5 ps offset, while only the centre
       offset is measured.
     - likely miss of tres_tracking
     - Not fixed. The ports carry no arbiter trim.
     - ``tdc_mismatch`` bench: 32 seeds, the centre and the worst lo, hi and
       flag deviations at code 22. The tracking bench measures the worst
       seed's flag offset and the Tres it implies (pending
       ``review2_flag_offset``).
   * - R5
     - Stored codes 1 to 3 % stale after standby or for another N delay the
       first sign change past 150 ns, and a DVFS step slips cycles.
     - likely miss of relock, dvfs_lock
     - The first gear now opens with a proportional approach of at most 8
       cycles, beta = 2 and no integral, until the first sign change.
       Stored entries are shifted by the active N's drift at standby and at
       a DVFS step (failure note 1.39), and slips step the integrator
       (failure note 1.33).
     - Relock and DVFS with stale codes in the model bench (``*_stale1``,
       ``*_stale3``, ``relock_stale_*``, ``dvfs_drift_*``), which relock
       without a band search at every corner.
   * - R6
     - Correlated time error makes flags come in bursts, which the 3-bit
       counter clips, so Tres settles about 20 % low.
     - likely miss of tres_tracking
     - Not fixed. The specification sets the 3-bit counter.
     - ``tracking`` bench: ``*_windows_clipped`` and ``*_flags_lost`` over
       the 124 windows of the white case and the 56 of the flicker case.

3. Review of the first loop
===========================

The first closed loop was reviewed after it locked at every corner, by reading
its netlists, benches and logic and by short runs of single blocks and of
per-cycle models. The table below gives each finding, the fix that the design
now carries, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - L1
     - The loop bench read ``locked`` from the last lock flag and the 16-cycle
       mean frequency alone, so a loop drifting at 0.09 % or ending at +33 ps
       read locked.
     - blocks lock_typical, lock_corners as evidence
     - ``locked`` needs the flag held over the last 16 cycles, |dt| within the
       Tres of code 127 (measured at the arbiters in the run) on each of them,
       at least two code sign changes among them, and the 16-cycle frequency
       within 0.1 %.
     - tcltest cases ``lock-drifting``, ``lock-plus-33`` and
       ``lock-one-sided`` in ``tests/measure.test`` must read unlocked. The
       loop bench prints the parts of the decision.
   * - L2
     - Each arbiter precharged whenever both inputs were low, so an fb edge more
       than four DCO periods early read late.
     - likely miss of relock, DVFS and recovery
     - A hold latch blocks the precharge from a rising fb until ref has risen,
       and a second latch keeps the tail of a late pulse from setting it.
     - tdc bench ``early_late_errors`` (fb 0.4, 0.8 and 1.1 ns early and late,
       codes 22 and 127) is 0 at tt, ss and ff. The model wraps the time error
       into the reference half periods as the repaired TDC does, and its
       bench steps the ring 2 % slower and 2 % faster in tracking
       (``step_slow2_*``, ``step_fast2_*``). Both relock at tt and ff within
       1.5 µs, and neither relocks within 3.75 µs at ss (pending
       ``review_loss_2pct``).
   * - L3
     - The flag sits about 2.15 arbiter spacings from the centre, and Tres
       was taken from delay-cell taps, so tracking settles low.
     - likely miss of tres_tracking
     - Thresholds are found at the arbiters by ``tdc::thresholds``, used by
       the model fit, the loop and the tracking bench. Both flag cells carry
       the same base and a long-channel trim, so the flag sits at
       2.00 ± 0.10 arbiter spacings over codes 8 to 127. The tracking shift
       stays 6.
     - tdc bench ``flag_ratio_code*`` and ``flag_ratio_worst`` (0.029, 0.067
       and 0.063 at tt, ss and ff) and the ``tracking`` bench.
   * - L4
     - Nets between blocks carried no wire load.
     - margin
     - ``{wire_cap}`` on every net between blocks in ``circuits/woltile.sp``.
     - The loop bench at every corner, and ``make wire-study`` (every block
       bench at every corner and the loop at tt at 0.3 fF), recorded in
       ``doc/wire_study.rst``.
   * - L5
     - A stored band does not hold over temperature and supply, because the
       fine span is 7.1 % against 0.9 % per 1 % of supply and about
       -1070 ppm/°C.
     - limit of the product
     - Not fixed. The datasheet states the drift.
     - dco bench ``fixed_*`` figures (pending ``review2_fine_range``).
   * - L6
     - At N = 8, tt, the code stayed -1 through the last 17 of 40 cycles while
       dt drifted, and the bench read locked.
     - weak evidence for lock_corners
     - Gear 1 at beta 1 and alpha 2^-6 for 48 cycles, gear 2 at beta 2^-3 and
       alpha 2^-9 for 96 cycles, the 16-cycle mean loaded only when leaving
       gear 0, set with the per-cycle gear sweep (``make gear-sweep``, 128
       cases).
     - The transistor loop at N = 15 at every corner in CI, and at N = 8 and
       11 at every corner with ``make loops`` (recorded in
       ``doc/loops.rst``).
   * - L7
     - An open run of the preset search stopped with "timestep too small" at
       ff, band 3, fine code 32, trim 0, 2.5 ps.
     - blocks the loop bench where it happens
     - Every transistor run of a bench is retried with the next smaller
       maximum step, and the log says so (``spice::run_tried``).
     - tcltest ``run-tried-review`` (a run that stops at 2.5 ps runs again at
       2 ps, with a stubbed run); the loop at N = 8, ff, in ``make loops``.

4. Review of the built specification
====================================

Every row was met in CI except the logic bench's own case of codes 3 % stale
when the design was read again as at a release review (netlists, logic, model,
budget and benches), with the logic run on per-cycle cases that the project
does not carry. The table below gives each finding, the fix that the design
carries or the key under which it stands in ``signoff/pending``, and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - B1
     - A slipping loop turns its code every 6 or 7 cycles and meets the
       sign-change and sum rules, so ``locked`` rose on a ring 5 to 7 % off
       and stayed high, and no new search started.
     - product fault
     - Fixed. Lock needs one fb edge in every cycle of its window, counted
       on the falling reference edge; a cycle with none or two is a slip in
       every gear; the rail counter runs whatever ``locked`` reads; a lock
       that has not come within 1024 cycles starts a search (failure note
       1.32).
     - Logic bench cases (k) stale by ±3, ±6 and ±9 %, and
       ``false_lock_cycles`` over every case of the logic bench (check (n))
       and of the model bench at each corner (row ``false_lock``), which
       must read 0.
   * - B2
     - The flag arbiter moves -5.0 to +6.9 ps over 32 seeds against a Tres
       near 0.8 ps, so Tres misses 1.5·σΔt on most mismatched dies.
     - blocks tres_tracking on silicon
     - Not fixed yet. No arbiter trim (pending ``review2_flag_offset``).
     - ``tdc_mismatch`` prints each arbiter's deviation, and ``tracking``
       works out the worst seed's Tres error from the nominal run.
   * - B3
     - A die that cooled in standby (ring 3 % fast) relocked in 27 µs through
       a search from band 0.
     - product fault
     - Fixed for the relock: each slip steps the integrator by the error
       that the slip rate gives, and an error beyond the fine range restarts
       the ring up to seven bands away without a search (failure note 1.33).
       The drift of the active N is kept across its band restarts and
       re-searches, and every stored entry is shifted by it at standby and
       at a DVFS step (failure note 1.39).
     - Logic bench cases (k) stale by ±3, ±6 and ±9 %, (o) a −11 % ramp then
       a step to N = 8, (p) DVFS with entries stale by ±6 and ±9 % and (q) a
       forced re-search, each printing its lock time and whether a search
       ran; model bench ``relock_stale_*``, ``dvfs_*_stale1``,
       ``dvfs_*_stale3``, ``ramp`` and ``dvfs_drift_*`` cases.
   * - B4
     - Model agreement is taken within the quarter-step band, where every
       cycle reads +3 and the proportional path alone slews, so transistors
       and model agree by construction.
     - the row cannot fail for a wrong loop model
     - The loop bench steps the reference 1.5·Tres later in lock and
       compares the whole start trace after the first sign change and the
       response to the step, with the model at the loop's own TDC centre
       and deciding on the time error at the edge (failure note 2.8).
     - Loop bench figures ``start_trace_error_pct`` and
       ``lock_step_peak_error_pct``, the larger of which is
       model_agreement; the planted fault ``fault_model_tres`` halves the
       model's Tres and must fail model_agreement.
   * - B5
     - The jitter estimate gave a ring figure of merit of -167.1 dB, better
       than the 7.33·kT/P bound of a ring (-165.2 dB at 25 °C).
     - margin, and the tracking bench's noise sizes
     - Each device is weighted by the sensitivity of its drain node less that of
       its source node, the start and stop flops of the frozen decks are
       held at their running levels, and the ring nodes get 16 kicks each.
       The estimate still beats the bound by 0.96 dB (pending
       ``woltile:spec:ring_fom_bound``).
     - ``jitter`` bench prints ``ring_fom_db``, ``ring_fom_bound_db`` and
       ``ring_fom_margin_db``, which the project's row ``ring_fom_bound``
       holds to 0 dB. Budget pytest cases of a device between two held nodes
       and of the bound, and a listed miss on the committed noise sizes.
       ``make jitter-check`` injects a seeded white current into ring2 and
       compares the timing-error growth with the budget.
   * - B6
     - The centre offset row holds at 2.263 ps at ss on the project's 32
       seeds, while another set of 32 seeds reached 2.53 ps.
     - likely miss of centre_offset
     - With the top-level drive and the divider's new output stage the
       project's seeds reach 1.41 ps at ss (failure note 3.14); the other
       set of seeds is not run again (pending ``review3_centre_margin``).
     - ``tdc_mismatch`` at every corner on the project's 32 seeds.
   * - B7
     - ngspice lowercases the d_cosim file path, so a run folder with a
       capital letter breaks every model run.
     - bench fault
     - Quoting does not protect the ``sim_args`` strings in ngspice 45. The
       deck names the model's files bare and ngspice runs inside the run
       folder (failure note 2.6).
     - ``model_run.test`` (``make test``): a 40-cycle preset start from a
       folder with a capital letter matches the same run from a lower-case
       folder, under a 30 s time-out.
   * - B8
     - The DVFS peak counts the cycle of the write, before the ring stops, and
       a DVFS write refused during a band search still printed a lock time.
     - measurement
     - The peak is taken from the ring's restart. A step that locks must have
       its ring within 1 % of the new N from the lock on, from the ring's own
       frequency, or it is given as not locked and counted in
       ``dvfs_wrong_ratio_steps`` (row ``dvfs_ring_ratio``, at most 0). Ratio
       steps wait for cal_busy to fall, and STATUS.write_error is read at the
       end (failure note 2.7).
     - ``cycle_measure.test`` known answers of the ring check (old N, next N,
       new N, garbled input). Model bench steps 15 to 9, 9 to 12 and 12 to 15
       (``dvfs_nAA_nBB_*``, ``dvfs_pairs_*``) and ``*_ring_ratio`` of every
       step that locked, at tt, ss and ff.
   * - B9
     - Beside other work (about 1.5 jobs a core) the tdc, tdc_mismatch and
       tracking benches timed out, and an idle run took 47 to 57 minutes and
       16,000 to 18,600 CPU seconds.
     - CI
     - The dco, tdc_mismatch, jitter, loop and tracking benches and the
       layout fault were made cheaper, and the flow's detailed router reuses
       the pin access of global routing. No time-out was raised. Several
       time-outs are still less than twice the CPU of their bench (pending
       ``cpu_timeout_headroom``).
     - ``make cpu-table`` (run by ``.ci/run``) fails where a bench's time-out
       is less than twice the CPU time of its slowest run, unless
       ``signoff/pending`` lists it.
   * - B10
     - A trim residual of one 0.1 to 0.15 ps step moves Tres by 7 to 11 %,
       too much for the 15 % row with the nominal error at +11 to +14 %.
     - blocks tres_tracking on trimmed dies
     - Not fixed yet (pending ``review2_flag_offset``).
     - None yet.
   * - B11
     - Slips judged by code pattern in every gear would trip on the first
       gears' own ±15 ps limit cycle once tracking has brought Tres near
       0.8 ps.
     - product fault
     - Fixed. Every gear takes slips from the fb edge count alone; the code
       pattern of a wrap is no longer used, because input noise at the
       tracked Tres also made it in gear 3 (failure note 1.37).
     - Logic bench cases (a), (i), (j) and (k), which lock through the first
       gears, and the tracking bench's relock at N = 15 and step to N = 14
       and back at Tres code 3 to 4 with its noise, which hold lock in every
       gear at tt, ss and ff. At tt and ff the gears fall back once with lock
       held in two of the three starts (failure note 1.41, pending
       ``tracked_tres_gear_falls``).
   * - B12
     - Shifting entries by the integrator drift loses the drift at every
       re-search, so a ring ramped -11 % at N = 15 and stepped to N = 8 times
       out and searches.
     - product fault
     - The sequencer keeps the codes that the active N started from and
       their drift across band restarts and re-searches, and shifts every
       entry by it with the entry's own band step (failure note 1.39).
     - Logic bench cases (o) and (q), and the model bench's ``ramp`` and
       ``dvfs_ramp`` figures: the step to N = 8 after the ramp locks within
       600 ns with no band search at every corner.
   * - B13
     - A cascoded ring supply needs 100 to 150 mV of headroom, while the top
       band at ss, 105 °C and 0.665 V keeps 6.0 GHz with at most 84 to
       100 mV more drop.
     - blocks tuning_high if built as planned
     - Not built (pending ``review2_fine_range``).
     - None yet.
   * - B14
     - The plan's own CPU table summed to about 13,900 s before the faults,
       and 17,200 to 19,400 s with them, 144 to 162 minutes on two cores.
     - blocks CI on a two-core machine
     - A budget of CPU seconds for every bench and fault at every corner,
       ``doc/cpu_budget.txt``, whose rows add up to 11,960 s. The clean-clone
       run of ``.ci/run`` on commit abd51c4 took 22,880.7 s on a machine about
       1.9 times slower than that of the CI run of 18ddfb1 (pending
       ``cpu_budget_total``, ``flow_cpu``, ``tracking_cpu``).
     - ``make cpu-table`` adds up the ``cpu_s`` that each bench and fault of a
       sign-off run printed, compares each row and the total with the budget,
       and fails on a missing figure or an unlisted total over 12,000 s.

5. Review of the frequency-verified lock and the CPU budget
===========================================================

The design with lock by feedback-edge count, relock from drifted codes,
ride-through and the CPU budget was read again, with sequencing cases run on
a copy of the logic bench, and a clean-clone run timed alone and pinned to
two cores. The changes to the plan that followed were reviewed once more.
The review numbers its findings on from the earlier ones, and the table
below keeps those numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 15
     - HOLD_LOOP taken on the edge on which the frequency aid decides a band
       restart left the restart pending through standby, and RATIO = 8
       written in standby woke N = 8 in the old band (6.045 GHz against
       3.2 GHz), first lock after 1025 ns.
     - product fault
     - Fixed. Standby entry and disable drop a pending restart, and a
       restart relaunches the N it was found for even where RATIO has been
       written since. A standby taken on an edge where the aid has a restart
       ready holds that restart's codes (failure note 1.44).
     - Logic bench cases (r): HOLD_LOOP one edge before, on and one edge
       after the restart edge, and disable on it, each followed by RATIO = 8
       in standby and a wake, with the ring 5 % slow. Each must fire within
       15 % of 3.2 GHz and lock within 240 cycles.
   * - 16
     - ``locked`` stayed high 7 to 9 cycles after a RATIO write while the
       ring still ran at the old N, so a "write RATIO, poll locked"
       handshake returned at once.
     - interface fault
     - Fixed. The pin and STATUS.locked read high only while the ratio in
       use equals RATIO, so lock falls on the write edge; the loops run on
       the detector's own lock.
     - ``ratio_lock_cycles``, the cycles with ``locked`` high and the ratio
       in use unequal to RATIO, over every case of the logic bench (check
       (n)) and over the whole run of the model bench at each corner (row
       ``ratio_lock``), both 0.
   * - 17
     - HOLD_LOOP written during a re-search of N = 15 after a −8 % step let
       the search finish, and the standby shift then wrote the pre-search
       codes back (−8.0 %), so the relock took 425 ns.
     - misses relock for that sequence
     - Fixed. A search of the active N sets the held codes and the drift
       from its result (failure note 1.44).
     - Logic bench cases (s): the write early, midway and late in the
       search; the entry after the standby shift must equal the search
       result and the relock come within 60 cycles of the ring firing.
   * - 18
     - The jitter estimate lies 0.96 dB beyond the long-channel bound of a
       ring, while the kit's devices are noisier than that theory at full
       gate drive, so noise is missing from the estimate.
     - margin of the jitter row; noise sizes of tracking
     - Not fixed after three recorded attempts (pending ``ring_fom_bound``,
       failure note 3.9). Each device is weighted by the sensitivity of its
       drain less that of its source, frozen points lie beside every ring
       node crossing, vgate is held at its running level, and the injected
       noise of the ring and band groups agrees with the budget within
       +0.47 and −0.05 dB; the margin is −1.01 dB (commit b191c48). The
       noise sizes and the phase-noise plot come from that run.
     - The jitter bench's ``ring_fom_db`` and ``ring_fom_margin_db`` (row
       ``ring_fom_bound``); the budget tests of a device between two held
       nodes and of the ring bound (a listed miss); ``make
       jitter-group-check``.
   * - 19
     - The step half of model agreement passed a model with 30 % too much
       DCO gain (19.1 %), and its start half scored 5.7 to 8.6 % for every
       wrong model.
     - measurement fault
     - Fixed. The start half compares the approach from the first cycle to
       the first crossing, normalised by the first time error, and the step
       half starts from the transistor run's own logic state (failure note
       2.9).
     - tests/agreement.test: recorded transistor runs at tt with first time
       errors of 62 to 99 ps against models with gain ×1.3, ×0.75 and
       Tres ×0.5 (must score over 20 %) and the fitted model, gain ×0.97,
       ×1.03 and the centre 0.5 ps off (must score under it); the planted
       fault ``fault_model_tres``.
   * - 20
     - The planted model fault read the transistor runs that the spec phase
       left in ``build/reused_runs``.
     - rule of the project
     - Fixed. The store and every read of it are removed; the fault's loop
       bench runs the transistor loop again.
     - The CPU table of the clean-clone run of .ci/run on commit ff134db
       (``make cpu-table``): the fault's loop bench took 2957.0 CPU s over
       three corners against 3287.2 s in the spec phase, and 44.4 s in the
       run of 38b2789 that read the stored runs; the fault was caught at
       28.37, 23.07 and 26.41 % (tt, ss, ff).
   * - 21
     - The CPU budget closes only through a reused run, and the logic
       synthesises to 11,142 generic cells, three times a PLL controller.
     - blocks CI on a two-core machine; area and power
     - Not fixed yet (pending ``cpu_budget_total``, ``flow_cpu``,
       ``review4_logic_size``); the budget's limit is now 11,000 CPU s. The
       resolution loop has an acquisition gear (17 windows from code 127),
       the loop's presets run on the DCO and bias, the logic is 9,539 cells
       with every output cycle for cycle as before, and the logic fault runs
       the lock cases alone. Pinned to two cores, the spec phase of the
       clean-clone run of 3c2534a took 9188.4 CPU s (tracking 2049.8, loop
       2203.1, flow 1888.5).
     - ``make cpu-table`` on the CI run, with the open work on the CPU
       budget and the logic's size.
   * - 22
     - A second transistor step in gear 2 would lengthen the transistor run
       from 51 to 104 to 147 cycles, which the CPU budget cannot carry.
     - CPU budget
     - No second step is added; the transistor run stays at 51 cycles.
     - The loop bench prints ``transistor_cycles`` (51).
   * - 23
     - A model step matched to the transistor run by pattern meets the step
       with other integrator and gear counters, and the agreement figure
       then depends on chance (2.4 to 83 % for gains within 3 %).
     - measurement fault
     - Fixed. The model's step run takes the transistor logic's TDC
       decisions up to the step from the logic's trace, and its time error
       is set to the transistor's at the step; the run fails unless the
       model logic's integrator, fine word, gear, gear count and lock equal
       the transistor logic's there (failure note 2.9).
     - tests/agreement.test (as for 19), including a record whose logic
       state at the step is changed, which the comparison must refuse; the
       loop bench's ``lock_step_gear`` and ``lock_step_realign_ps``.
   * - 24
     - A RATIO write while N = 8 recovered from a 4.5 % supply step shifted
       the table by the drift of the last lock, so N = 15 fired 4.5 % fast
       and ran 33 cycles above 6.12 GHz; written on the cycle after the step,
       ``locked`` read high for N = 15 at once.
     - misses dvfs_overshoot on silicon
     - Fixed. A ratio step waits until the loop has held lock for a whole
       16-cycle window after the write with its code sum within the lock
       threshold and no slip, and band
       restarts set the held codes and the drift (failure note 1.44,
       datasheet section 4.4).
     - Logic bench cases (t): the ring +4.5 % and −4.5 % at N = 8 and
       RATIO = 15 written 1, 40 and 120 cycles after the step and on a
       band-restart edge. Each prints its lock time and highest ring
       frequency, and must stay below 1.02 × 6.0 GHz, keep ``locked`` low
       from the write until N = 15 locks, show no false-lock cycle and lock
       within 2 µs of the write.
   * - 25
     - A ring at −91.5 dBc/Hz left Tres at code 0 with 140 falls to gear 0.
     - misses tres_tracking
     - Windows pause below gear 3; tracking steps back to gear 2 (failure
       note 3.13).
     - Rows tres_tracking_noisy and lock_noisy; logic bench case (v).
   * - 26
     - Driven as at the top level, the TDC centre lay 2.2 to 4.7 ps early.
     - misses centre_offset
     - Divider output stage matched to the reference edge (failure note
       3.14).
     - tdc and tdc_mismatch benches with the top-level drive.
