.. ==============================================================================
.. model.rst  phase-domain model of the woltile loop
.. ==============================================================================

=======================
woltile phase model
=======================

1. Design
=========

The model is the woltile loop in phase domain, run in ngspice and updated once
a reference cycle. The DCO and divider are one Verilog-A device
(``model/phase_dco.va``), the TDC is four comparators and four flip-flops, and
the logic is ``rtl/woltile_ctrl.sv`` itself, run by Icarus through d_cosim in
the wrapper ``model/woltile_model.sv``. Every block takes its numbers from
transistor runs of the same corner (``fit::blocks``), so the model bench
judges the circuits of that corner and not a fixed behavioural description.

The DCO integrates the time error dt = t_fb - t_ref directly,

   d(dt)/dt = N / (f T) - 1,

as the charge of a unit capacitor. The integrand is constant between code
changes, so trap integrates it exactly. The ring frequency f is taken from the
band table of the fit, linear between measured bands, with the fine loads as
64 equal steps from fmax (no load) to fmin (63 fine loads and the dither
load). The fine count is the integer part of the loop filter word plus its top
10 fraction bits, which stands in for the sigma-delta. A scale factor, stepped
by the script, models stale codes and frequency steps, and an offset of the
start delay models a late first edge.

While the ring is stopped, dt is held at start + divider - 1/f, so that the
first comparison after a start (firing edge F + 1) sees

   dt1 = start(trim) + (N - 1) / f + divider(N) - T.

A second state, the divided phase, gives clk_fb as a clipped sine for the
band counter and for the logic's count of fb edges in every reference cycle.
It runs whenever the ring runs.

The comparators compare dt, wrapped into the half-open range (-T/2, T/2], with
the thresholds of the Tres code in use, linear in code between the codes that
the fit measured. The model bench searches code 127 alone, the only code
its noiseless run reaches, and stops with an error if the run leaves it.
Flip-flops clocked by the rising reference edge hold the
decisions for the logic, which captures them on the falling edge as it does
from the transistor TDC.

2. Timing of the deck
=====================

The reference is an XSPICE digital oscillator at 400 MHz whose rising edges
lie within 1 ps of whole periods. It adds no ramps, so the analog step grows
back to its limit of 625 ps between code changes. Its edges set no analog
breakpoint either, so the TDC flip-flops hold the comparators of the last
analog point ahead of the edge, which can lie up to one step earlier. In the
model bench at tt (the deck of commit 1d1e27e) 90.5 % of the decisions of
the running ring, and 97.0 % of those in lock, equal the decisions on dt at
the edge. A noise deck adds a breakpoint 4 ps ahead of
each edge, from a repeated sawtooth source with one corner a period, so that
its decisions are those of dt at the edge. The timing that the deck sets is
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - comparator bridge delay
     - 1 ps
     -
   * - edge breakpoint of a noise deck
     - 4 ps
     - ahead of each reference edge, clear of its 1 ps spread
   * - reference oscillator output delay
     - 5 ps
     -
   * - flip-flop clock to output, clk_ref to the logic
     - 21 ps each
     - the decisions and clk_ref reach the logic in one d_cosim call
   * - d_cosim output delay
     - 20 ps
     -
   * - code edges (dac_bridge)
     - 100 ps
     - the integrand is linear over the edge
   * - hold settling of a stopped ring
     - 20 ps
     - dt and the divided phase reach their start values in 1 ns
   * - maximum step
     - 625 ps
     - keeps clk_fb up to about 600 MHz resolved

Sample values of dt, f and the running flag are taken on whole periods with
``linearize``. The wrapper writes one log line a reference cycle with every
logic output, so a run yields one record a cycle.

3. Script
=========

A scenario is a script of lines with three integers: reference cycles after
the previous line's action, address and value. The addresses are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Address
     - Name
     - Action
   * - 0x0 to 0xF
     - register
     - register write, taken on the rising clk_ref edge
   * - 0x10
     - SLOT
     - selects one of up to sixteen condition slots of the DCO, each a
       frequency scale factor and an offset of the start delay
   * - 0x11
     - WAIT
     - holds the script until cal_busy is low
   * - 0x12
     - READ
     - reads the register named by the value into the log
   * - 0x13
     - END
     - stops the run
   * - 0x14
     - STOP
     - selects a condition slot as SLOT, once dco_arm is low, so that a
       ratio step changes the ring only while it is stopped
   * - 0x15
     - TRES
     - writes TRES_INITIAL with the Tres code that the loop holds, as
       software does where no calibration keeps the code

``model::run`` writes the script, runs the deck and returns the records.
``model::run_preset`` starts the loop from preset codes and returns one
{cycle dt code} a cycle after the firing edge, for the loop bench's
comparison of model and transistors.

4. The model bench
==================

``benches/model.tcl`` measures the blocks of its corner and then runs every
scenario in one ngspice run, in the order of the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Scenario
     - Figures
   * - cold start of N = 8 to 15
     - ``cal_ns``, ``cal_fail``, and for each N ``cal_nNN_band``,
       ``cal_nNN_fine`` and ``cal_nNN_entry_error_pct`` (the entry's
       frequency against N x 400 MHz), read from a short DVFS step to each N
       that also gives ``cal_nNN_first_error_ps``
   * - relock from standby at N = 15
     - ``relock_ns``, from the clk_ref edge that takes the standby release to
       the rise of ``locked``
   * - DVFS 15 to 8 and 8 to 15
     - ``dvfs_lock_ns`` (the worse direction), ``dvfs_frequency_error_pct``
       (worst 16-cycle mean from 600 ns after the step to the end of the
       segment), ``dvfs_peak_ratio`` (highest ring frequency of a running
       cycle over 6.0 GHz)
   * - lock held after each DVFS step
     - ``hold_nNN_dt_max_ps`` and ``hold_nNN_unlocked_cycles`` at N = 8 and
       15, from the first shift into tracking to the end of the segment, at
       least 5 µs (``hold_nNN_cycles``), loss of lock enabled
   * - relock with a late first edge
     - ``relock_lateP_ns`` with the first edge P % of a DCO period at 6.0 GHz
       late (P = 25, 50, 75, 100), and ``relock_late_max_ns``
   * - 1 % frequency step in tracking
     - ``step1_dt_max_ps``, ``step1_unlocked_cycles``, ``step1_settle_ns``
       (until |dt| stays within 25 ps), ``step1_locked``, with dt wrapped
       into the half periods as the TDC sees it, because a loop that slips
       whole periods and locks again is locked
   * - steps of 2 % in tracking, from a relock at the 1 % slot, the ring
       2 % slower (1 % to 3 % slot) and then 2 % faster (back)
     - ``step_slow2_*`` and ``step_fast2_*``, the same figures as the 1 %
       step
   * - relock and DVFS with codes 1 % and 3 % stale
     - the relock and DVFS figures with the suffix ``_stale1`` or
       ``_stale3``; the relock finds the ring 1 % faster or 3 % slower than
       the table, the step down 1 % slower or 3 % faster and the step up
       1 % faster or 3 % slower, each slot taken while the ring is stopped
   * - relock with codes 3 % stale the other way, and 6 and 9 % stale both
       ways, each from the nominal ring and given 2.5 µs
     - ``relock_stale_S_ns``, ``relock_stale_S_locked`` and
       ``relock_stale_S_search`` (whether a band search ran), S being p3,
       m6, p6, m9 and p9 for a ring 3 % faster, 6 % slower and so on, and
       ``relock_stale_max_ns``
   * - ramp of the ring by -11.3 % at N = 15 in steps of at most 3.2 % in
       tracking, then DVFS 15 to 8
     - ``ramp_search``, ``ramp_band_changes``, ``ramp_unlocked_cycles`` and
       ``ramp_false_lock_cycles`` over the ramp, and for the step
       ``dvfs_ramp_entry_error_pct`` (the first running cycle against
       N x 400 MHz), ``dvfs_ramp_lock_ns``, ``dvfs_ramp_search``,
       ``dvfs_ramp_unlocked_cycles`` and ``dvfs_ramp_false_lock_cycles``
   * - DVFS steps with the ring scaled by +6, -9, +9 and -6 % while it is
       stopped, each given 2 µs
     - the same figures as the step after the ramp, named
       ``dvfs_drift_S_*``, and ``dvfs_drift_max_ns``
   * - false lock
     - ``false_lock_cycles``, the cycles with locked high while the ring's
       16-cycle mean frequency is more than 0.25 % off N x 400 MHz, except
       in the 256 cycles after a frequency step in tracking, where a cycle
       counts only if lock outlasts a slip of dt by 12 to 15 cycles
   * - cost
     - ``model_cycles``, ``model_cpu_s``, ``cycles_per_cpu_s``, ``cpu_s``

A scenario that never locks prints the length of its segment as its time and
``..._locked = 0``. The 16-cycle mean frequency follows from dt alone,
f / f_target = 16 T / (16 T + dt(k + 16) - dt(k)).

5. Noise
========

Noise is drawn in the wrapper by ``model/phase_noise.sv`` once a reference
cycle, from fixed seeds, because a PWL source costs time that grows with the
square of the run. It is off unless ``+noise+on`` is given, and then every
plusarg of the following table must be present and parse whole, or the run
stops with an error line.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plusarg
     - Meaning
   * - ``+noise_white_ps+X``
     - rms time error step of the DCO over one reference cycle (white FM)
   * - ``+noise_flicker_ps+X``
     - flicker FM, whose square is the step variance for each neper of
       section spread
   * - ``+noise_input_ps+X``
     - rms white time noise at the TDC input, not accumulated
   * - ``+noise_seed_white+S``, ``+noise_seed_flicker+S``,
       ``+noise_seed_input+S``
     - seeds of the three streams, 1 to 9 digits

The flicker FM is a sum of eight first-order sections spread evenly in log
frequency from 10 kHz to 200 MHz, each with equal variance, which gives a 1/f
density over that span. Each section starts from its stationary spread. The
DCO step d(k) (white and flicker) and the input noise x(k) are drawn as two
signed 16-bit words in fs on rising edge k. The step word is the change of
the rounded sum, so rounding does not accumulate.

Both words reach the deck as one offset o(k) of the 16-bit DCO word (integer
and top 10 fraction bits of the fine word) held for cycle k, so no noise word
crosses a bridge. The offset needs the following plusargs, which
``model::offset_plusargs`` derives from the fit and the deck timing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plusarg
     - Meaning
   * - ``+noise_band+B``
     - band the loop runs at, and a run at any other band (or slot) stops
   * - ``+noise_fmax_ghz+X``, ``+noise_fmin_ghz+Y``
     - ring frequency of that band at fine 0 and 64 (GHz), scaled by slot 0
   * - ``+noise_advance+A``
     - fraction of a period from a reference edge to the middle of the code
       edges that follow it, (5 + 21 + 20 + 50 ps) / 2500 ps = 0.0384
   * - ``+noise_next_band+B``, ``+noise_next_fmax_ghz+X``,
       ``+noise_next_fmin_ghz+Y``
     - optional second band and its fine gain, for the N of a DVFS step

Let inc(w) = N / f(w) - T be the time error gained over a whole cycle at DCO
word w, F(k) the word that the logic sets on edge k, and n(k) = inc(F(k) +
o(k)) - inc(F(k)) the phase that the offset adds. A word acts from an advance
fraction a of a period after its edge, so the sample at edge k + 1 is

   dt(k+1) = dt0(k+1) + sum(n(j), j <= k) - a n(k),

with dt0 the time error that the same codes give without noise. The former
deck added d(k) as a current through the same bridge timing and x(k) at the
comparators, so its comparators saw dt0(k+1) + sum(d(j), j <= k) - a d(k) +
x(k). The two agree at every edge when

   n(k) = d(k) + (E(k-1) + x(k)) / (1 - a),   E(k) = E(k-1) + d(k) - n(k),

with E = 0 while the ring is stopped. E(k) equals sum(d(j) - n(j)), so the
difference of the two sides is -E(k-1) + (1 - a)(n(k) - d(k)) - x(k), which
is zero. With a = 0 the step is n(k) = d(k) + x(k) - x(k-1). The offset is
found from f(F + o) = N / (N / f(F) + n(k)) with f linear in w as in the
deck, and is rounded to one LSB of the DCO word (2.75 fs of phase a cycle
at the fine gain of band 37 at tt). E takes the phase of the rounded offset,
so the sampled error stays within half an LSB and does not grow. A positive
(late) step adds fine loads, which lower the frequency.

The comparators of a noise deck therefore see dt itself, and the noise deck
is the noiseless deck with the noise plusargs, the edge breakpoint and a
``save`` of the vectors that the bench reads. The noise of a cycle builds up
over the cycle, so without the edge breakpoint the decisions would miss part
of it (section 2). With it, 99.94 % of the decisions of the white case equal
the decisions on dt sampled at the edge (``signoff sim signoff/woltile.toml
tracking --corner tt``, commit 54c7cb7). The first comparison after a start
lacks the input noise drawn while the ring was stopped, which the former deck
added. The
wrapper logs d, x and o of every cycle (``n`` lines), which give the wander
and rms figures of the tracking bench. The noise ports still carry the two
words but are left unbridged, so the noiseless deck keeps its pins.

A comparison of the former and the present noise deck (commits 1d1e27e and
e98252d, one-off runs outside the benches) on the same seeds, with the noise
sizes of tt, N = 15, made-up band and TDC values and 6,000 cycles, kept every
decision and code the same for the first 35 cycles of the running ring. Their
TDC input time errors agreed within 7.9 fs (3.9 fs rms), with no part that
follows d or the change of x, after which the two runs part at one decision
as two bang-bang runs do.

``model::noise_steps`` converts the noise sizes to these plusargs. With L(f)
single-sideband, white FM L = h/f^2 gives a per-cycle step of

   sigma_tau^2 = (f_offset / f0)^2 L(f_offset) tau

over the reference period tau, and flicker FM L = h fc / f^3 gives
flicker^2 = 2 fc tau sigma_tau^2. The sigma-delta pattern error adds to the
input noise in quadrature. The sizes are read from ``model/noise_sizes.tcl``
(the dict ``noise_sizes``), or from the file named by
``WOLTILE_NOISE_SIZES``, and a missing file or key stops the bench.

The model bench deck, cycle log and waveform file are byte for byte those of
commit 1d1e27e (``signoff sim signoff/woltile.toml model --corner tt`` before
and after the change, run folders aside).

6. The tracking bench
=====================

``benches/tracking.tcl`` measures the bands near 6.0 GHz and the TDC
thresholds at codes 0, 2, 4, 8, 22 and 127 on the corner's
transistors (the loop passes the codes above 22 only while the flag is
silent),
then starts the model at N = 15 from preset codes with no start error. The
white case starts from Tres code 127. The flicker case starts from the code
that the white case left, plus 4, as a start after calibration keeps its Tres
code. The noisy case is the white case with the DCO's 1/f² noise at 1 MHz
raised to −91.5 dBc/Hz, from code 127 (``WOLTILE_NOISY_DBC`` sets another
level). The loop reaches the tracking gear in about 170 cycles, and the
resolution loop then runs for a fixed number of windows. From code 127 its
acquisition gear reaches the tracked code in about 17 windows, so the
32-window mean starts after it has converged. A window counts 2000 cycles of
the tracking gear and pauses while the gears are lower. The wrapper logs
every window, with its first and closing edges, the 3-bit count, the flags
before the clip and the Tres code. The bench checks that each window holds
2000 tracking cycles and that its count matches the flags of those cycles
in the cycle log. The three cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Case
     - Noise
     - Windows
   * - white
     - the noise sizes as read
     - 52
   * - flicker
     - the flicker corner raised fourfold
     - 42
   * - noisy
     - the DCO's 1/f² noise at −91.5 dBc/Hz at 1 MHz
     - 52

Tres of a window is half the lo to hi spacing of the arbiter thresholds at its
code, linear in code between the searched codes. Converged Tres is the mean
over the last 32 windows, and sigma(dt) is the standard deviation of the TDC
input time error (dt with the input noise) over every cycle of the same
windows. ``tres_error_pct`` is the worse of |Tres - 1.5 sigma| / (1.5 sigma)
in the white and flicker cases, and ``noisy_tres_error_pct`` the same in the
noisy case. ``*_unlocked_after_lock`` counts the unlocked cycles of a case
from its first lock to its end, and ``*_gear_steps_back`` and
``*_gear_falls_to_0`` the cycles in which the gears step down with lock
held, and those that land in gear 0.
A window count to convergence is the first window whose Tres lies within
10 % of the converged Tres. The bench also runs the white case for 10,000
and 20,000 cycles at tt and prints the ratio of their CPU times
(``timing_ratio``) and the CPU time of the added cycles. ``*_cpu_ms_per_cycle`` is the CPU time of a case's model
run over its reference cycles, and ``*_fine_offset_peak`` the largest noise
offset in fine loads. ``WOLTILE_TRACK_SHIFT`` sets the tracking shift by a
register write, 6 by default.

After its windows the white case goes on with the same noise. The loop is
put in standby and relocked at N = 15, stepped to N = 14 and back, each
segment held for 1800 cycles, which reaches the tracking gear but ends
before a resolution window does. No calibration has run, so ahead of each
step the script writes the presets of the new N and copies the Tres code
into TRES_INITIAL (the TRES line), and every start therefore runs its first
gears at the Tres code that tracking left. The preset of N = 14 comes from
the same bands, its start error is cancelled through the divider delay of
that N as for N = 15, and the noise source takes the fine gain of its band.
For each start the bench prints the lock time, the cycles unlocked after the
first lock charged to the gear in which lock was lost, ``false_lock_cycles``
over the segment, the Tres code before and after and whether a band search
ran. The white case's own figures end at the TRES line. The divider delay
of N = 14 adds a point to the deck's start term, which moves the held time
error of the stopped ring by about 2e-10 ps, so the white case no longer
repeats the runs of earlier commits cycle for cycle. At tt the two runs part
at cycle 747, where one decision flips (a 20,000-cycle run of the white
deck with and without that point, outside the benches), and the white case
then reads a Tres error of 1.24 % against the 1.66 % of the clean-clone run
of commit 3fdd69e (``signoff sim signoff/woltile.toml tracking --corner tt``,
commit 9f77e7f). The wrapper changes alone leave the run unchanged.

The bench also searches the centre and flag thresholds at code 22 with the
mismatch of the seed whose flag lies furthest from its place in the
``tdc_mismatch`` run (mismatch_15 at tt and ff, mismatch_17 at ss), and
prints the flag's offset against the nominal one
(``flag_offset_worst_seed_ps``). The flag rate holds the flag threshold where
the noise puts it, so such an offset moves the converged Tres by half of it.
``*_tres_worst_seed_ps`` and ``*_tres_error_worst_seed_pct`` are worked out
that way from each nominal case, and no loop is run with the seed.

7. Limits of the model
======================

The model bench injects no noise, so dt in lock is a limit cycle of the logic
alone and the hold figures are those of a noiseless loop. The sigma-delta is
replaced by its fraction, and its pattern noise enters only as part of the
TDC input noise of a noise run. The first cycle after a start carries no
short pulse, and the ring stops at once when dco_arm falls. New codes reach
the DCO over 100 ps from about 40 ps after the reference edge, so about 4 %
of each cycle runs at the previous codes, where the transistor loop has about
2 %.

The noiseless deck still decides on the last analog point ahead of each
edge. An edge breakpoint there would change the figures of the model bench,
and has not been tried.

The model's TDC takes the thresholds that the threshold search finds on the
TDC alone. In the transistor loop the centre decision flips about 3 to 5 ps
earlier than the search puts it, so the model's centre differs from the loop's
by that much.
