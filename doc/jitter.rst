.. ==============================================================================
.. jitter.rst  jitter estimate of the woltile loop at 6.0 GHz
.. ==============================================================================

=======================
woltile jitter estimate
=======================

1. Method
=========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate from simulated sensitivities and
device noise. The jitter bench (``benches/jitter.tcl``) runs the bias and DCO
netlists at the codes that give 6.0 GHz in the same run, and the budget
(``budget/``) combines its results with the loop.

The ring's impulse sensitivity is taken from one transient with trap at 100
steps a cycle. Charge kicks of 2 fC, 4 ps wide, are placed on ring1, ring2 and
ring3 (16 phases each), and kicks of 100 fC on vring (4 phases), one every
two periods or more. The ring before the first kick is the unkicked
reference: a line through its osc rising edges gives the edge times it would
have kept, and each kick's shift is the change of the edge offsets from that
line over the edges from one period after the kick to the next kick, by which
time the ring has settled to within about 1 % of the shift. The line's period
is moved linearly to the period of the unkicked tail after the last kick,
which takes out a slow drift of the ring. Two ring1 kicks are repeated at once
at twice the charge and show the response is linear.

The device noise is found by freezing the ring at points of one unkicked
cycle: 16 even ones, and one a fiftieth of a cycle each side of every
mid-swing crossing of a ring node, where the sensitivity and the noise of the
driving device change fastest. A point within a hundredth of a cycle of
another is left out, which gives 24 points at tt. The ring nodes and vring are held at their transient values through
1 mΩ resistors without noise, and run_n is held as well, because the operating
point otherwise settles with the start and stop flops stopped and the stage 1
pull-ups cut off. vgate, the source of the stage 1 pull-ups behind the gate switch,
lags their current through its own capacitance, so its DC level lies up to
44 mV from the running ring's. It is held at the running level through 1 H,
which leaves it free at the analysis frequencies, so that the noise of the
gate switch and the feedback of the stage 1 sources act as in the ring. .noise at 1 MHz (KLU off) reads each device's noise current
into each held node, split into its 1/f part and the rest. BSIM-CMG through
OSDI gives both parts. The ASAP7 model cards set no noise parameters, so the
noise comes from the model's defaults. The bias reaches the ring through the
160 kHz filter on vbp, so its noise current into vring is swept from 1 kHz to
1 GHz instead.

A device's noise current flows from its drain to its source. Each held node
that the current reaches takes the sign +1 when it lies on the drain side and
−1 when it lies on the source side, where a side holds the node on that
terminal and the held nodes reached from it through the channels of other
devices before a rail. A node reached from both sides goes to the nearer one.
With s_k(φ) the delay per charge of held node k at phase φ, and W_k(φ) and
K_k(φ)/f the white and flicker densities of the device's current into it, a
device adds

.. math::

   L(f) = \frac{f_0^2}{2 f^2} \Big\langle \big(\textstyle\sum_k \sigma_k s_k \sqrt{W_k}\big)^2 \Big\rangle
        + \frac{f_0^2}{2 f^3} \Big\langle \textstyle\sum_k \sigma_k s_k \sqrt{K_k} \Big\rangle^2

where σ_k is the sign and the mean is taken over the cycle, each frozen point
weighted by half the phase span to its neighbours. A device between two held
nodes sends its own current into both, so it counts with s_drain − s_source.
This holds for a core pull-up between a ring node and vring, and for one
between two ring nodes. The filtered bias adds f0² ⟨s_vring⟩² S(f) / (2 f²).

The ring's figure of merit is taken from the 1/f² part at 1 MHz, without the
filtered bias, and the mean power of the DCO supply over whole periods of the
unkicked opening cycles:

.. math::

   \mathrm{FoM} = L(\Delta f) - 20 \log_{10}(f_0 / \Delta f) + 10 \log_{10}(P / 1\,\mathrm{mW})

It is compared with the bound of a ring oscillator at the corner's
temperature, 10 log10(7.33 kT / 1 mW). The bench prints ring_fom_db, the
bound and their difference, ring_fom_margin_db, which must not be negative,
because a figure of merit below the bound means that the estimate has lost
noise. The margin is a project row of its own, so the jitter rows stay
measured when it is missed. A budget test computes a ring with one device
between two held nodes whose answer is known, and fails when its figure of
merit beats the bound at its temperature.

The loop is linearised once a reference cycle. The TDC gain is the Bussgang
gain of the 2-bit mid-rise quantizer for Gaussian input at Tres = 1.5 σΔt,
and the code it leaves unexplained is a white input. The tracking gear has
β = 2^-6 and α = 2^-12 fine loads a code (TRACK_SHIFT 6), the fine gain is the
one measured in the run, and the code reaches the fine word one cycle after
its comparison. σΔt is the fixed point at which the loop's own TDC input
reproduces the σ that sets its gain. The output jitter is integrated from
10 kHz to 200 MHz.

The sources outside the DCO are taken as follows:

* the sigma-delta pattern is run bit for bit as in the RTL, clocked by the
  fixed divide-by-4, for every fraction k/3 ± 8/1024, and the worst at N = 15
  is taken as white;
* the reference is a floor of −150 dBc/Hz at 400 MHz;
* the arbiters, delay cells and divider are a kT/C estimate of 1 fF nodes
  with 15 ps edges, over 8 and 6 gates, and are not simulated.

2. Results
==========

The figures below come from ``signoff sim signoff/woltile.toml jitter
--corner tt`` at commit b191c48, schematic (bias and DCO with estimated wire
loads), run folder ``/tmp/hjit_run4``. The DCO ran at band 37 and fine code
37, at 6.005 GHz in the fine run at 1 ps steps. The ring figures are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Γrms and Γdc of ring1
     - 1.38 and −0.009
   * - Γrms and Γdc of ring2
     - 1.42 and −0.211
   * - Γrms and Γdc of ring3
     - 1.25 and −0.102
   * - delay per charge on vring
     - −5.25 ps/pC
   * - node capacitance from the kick step, ring1 to ring3
     - 710, 750, 708 fF
   * - shift at twice the charge over twice the shift at 2 fC
     - 1.011
   * - tail period less opening period
     - 0.77 fs
   * - kicks and frozen points
     - 54 and 24
   * - 1/f² part at 1 MHz
     - −97.31 dBc/Hz
   * - 1/f³ part at 1 MHz
     - −102.19 dBc/Hz
   * - flicker corner
     - 325 kHz
   * - ring inverters, band drivers, header at 1 MHz (1/f²)
     - −101.1, −99.8, −116.7 dBc/Hz
   * - filtered bias at 10 kHz and 1 MHz
     - −42.6, −107.0 dBc/Hz
   * - DCO supply power
     - 4.644 mW
   * - figure of merit, ring bound at 25 °C and margin
     - −166.21, −165.20 and −1.01 dB
   * - fine gain at 6.0 GHz
     - 6.69 MHz a load

Γ and the node capacitance read about 5 % higher than at 200 steps a cycle,
because the 4 ps kick spans fewer steps. The phase noise does not use them.
The jitter by source is given in the following table, beside the figures of
the bench at commit 6408dc9 (run folder ``/tmp/hjit_run1``), with 16 even
frozen points, which gave the same figures as the run of 69a2b5e.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - ps rms, b191c48
     - ps rms, 6408dc9
   * - DCO in closed loop
     - 0.262
     - 0.264
   * - sigma-delta pattern
     - 0.223
     - 0.223
   * - reference
     - 0.072
     - 0.072
   * - TDC quantization
     - 0.060
     - 0.060
   * - bias and header
     - 0.038
     - 0.038
   * - arbiters and delay cells
     - 0.035
     - 0.035
   * - divider
     - 0.031
     - 0.031
   * - total (rss)
     - 0.362
     - 0.363

The fixed point is σΔt = 0.470 ps, so Tres settles at 0.71 ps, and the loop
bandwidth is 10.9 MHz. The phase noise by source is plotted in
``doc/phase_noise.png``, made by ``doc/plots/plot_phase_noise.py`` from the
run's ``jitter_budget.json`` (``make phase-noise-plot
JITTER_RUN=/tmp/hjit_run4``), and ``make noise-sizes
JITTER_RUN=/tmp/hjit_run4`` wrote the model's noise sizes from the same run.
Both name commit b191c48. The run of 6b55d90 (``/tmp/hjit_run3``), with
vgate at its DC level in the frozen decks, gave the same figures but a
flicker corner of 325.05 kHz.

2.1 Bench time
--------------

The frozen points beside the ring node crossings add 8 decks. The bench took
173.8 CPU seconds at 6408dc9 (``/tmp/hjit_run1``, load average about 5 on 8
cores), 203.2 at 6b55d90 (``/tmp/hjit_run3``, load average 12 to 14) and
141.6 at b191c48 (``/tmp/hjit_run4``, load average 10 to 13). In the first
two the frozen decks took 29.1 and 41.0 seconds of wall time and the kicked
ring 81.1 and 93.9, so that, scaled by the kicked ring, the extra decks cost
about 6 seconds. Each figure is inflated by the other runs on the machine,
by about 1.36 against a run alone.


The bench at d6e24bf and at 69a2b5e ran one after the other at a load average
of 3.9 to 4.8 on 8 cores, and again at 3f9cb12 and d6e24bf at 3.0 to 6.4. The
CPU time fell from 288.8 to 157.8 seconds in the first pair and from 334.2 to
172.5 seconds in the second (run folders ``old``, ``final``, ``old2`` and
``head``), to 0.52 to 0.55 of the former. The run of 413.7 seconds under the
heavier load of the first jitter runs would thus take 215 to 226 seconds. The kicked transient holds a third of the steps it had (13.6
against 40.5 thousand time points), and the frozen decks are 16 instead of
24. The changes are given in the following table with their effect on the
1/f² part at 1 MHz, each taken from the run folders named.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Change
     - L(1 MHz)
     - Taken from
   * - kicks every other cycle, shift read one period after the kick
     - −0.01 dB
     - ``/work/runs/jitter/r1``, its edges cut at 2.06 periods
   * - the above, two linearity kicks, 16 even frozen points
     - +0.05 dB
     - ``old`` against ``new``
   * - 100 steps a cycle in the kicked ring instead of 200
     - −0.03 dB
     - ``new`` against ``final``
   * - all, at 69a2b5e against d6e24bf
     - +0.02 dB
     - ``old`` against ``final``

The run folders lie under ``/work/runs/jitter2``. ``new`` is the bench at
commit f43521e with 200 steps a cycle, which took 342.9 CPU seconds at a load
average of 7.3 to 7.8. At 100 steps a cycle the ring runs 0.027 % slower
(166.537 against 166.492 ps), and the kicks at twice the charge now follow
their partners at once, because two kicks a hundred periods apart no longer
met at the same phase.

3. Figure of merit and the ring bound
=====================================

The ring's figure of merit lies 1.01 dB below the bound of 10 log10(7.33 kT /
1 mW). The attempts to find the noise that the estimate might lose are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - Commit
     - Change or check
     - L(1 MHz)
     - Margin
   * - 5b87ace
     - first estimate, frozen flops stopped
     - −98.19 dBc/Hz
     - −1.9 dB
   * - ae4d972
     - run_n held, 16 kicks a ring node
     - −97.28 dBc/Hz
     - −0.99 dB
   * - 69a2b5e
     - injected noise check, noise per current of the kit's devices
     - −97.26 dBc/Hz
     - −0.96 dB
   * - b191c48
     - frozen points beside every ring node crossing, vgate at its running
       level, injected noise of each device group (sections 3.4 and 3.5)
     - −97.31 dBc/Hz
     - −1.01 dB

The checks made at ae4d972 were the following:

* the kicked deck with a 10 fF capacitor on ring2 ran 1.035 ps slower a
  period, against 1.030 ps from the ring2 sensitivity and waveform;
* every other kick of each ring node alone lowers the estimate by 0.21 and
  0.43 dB, and the choice of frozen points moves it by 0.02 to 0.16 dB;
* moving the sensitivity by ±0.06 of a cycle against the frozen points
  raises the estimate by at most 0.27 dB;
* each device taken at its held node of largest noise instead of across its
  terminals gives −97.26 dBc/Hz against −97.28.

3.1 Injected noise
------------------

The chain from a noise current to L(f) was checked against a transient of the
same ring at the codes of run ``final``, with a seeded Gaussian current into
ring2 and no other noise. The current has σ = 0.18 mA, is held for a
fiftieth of a period (3.33 ps) and starts at 1 ns. It comes from trrandom in
a voltage source that sets a B-source current, and setseed picks its draw. A
current of variance σ² held for T_h has a one-sided density of 2σ²T_h at low
frequency, and its sinc² roll-off at the harmonics of f0 takes 0.007 dB off
the ring2 weighting. The budget then expects about −76.2 dBc/Hz at 1 MHz, 21
dB above the ring's own noise. The transient runs with trap at 200 steps a
cycle for 180 periods after the first nanosecond.

The accumulated timing error x of the osc rising edges is their offset from
the line of the mean period. For white FM it is a random walk, var(x(t + mT)
− x(t)) = m D T with D = h2 / f0². The variance a period is taken as the
mean of var / m over m = 2 to 4 periods, divided by 0.98, the mean of the
same figure over random walks of 180 steps, whose spread of 0.15 sets the
statistical error of one run. The results are given in the following table,
from ``python3 -m budget.noise_check`` on the three runs, whose command is
that of ``make jitter-check`` with the earlier run set to ``final``. Seed 1
ran at commit 69a2b5e and seeds 2 and 3 at 61ded8a. The decks differ only in
how the seed is set, and seed 1 draws the same current either way.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 14 14 14

   * - Seed
     - Measured h2
     - Budget h2
     - Matched h2
     - Measured less budget
     - Realised σ
     - CPU
   * - 1
     - 23.2 kHz
     - 23.7 kHz
     - 23.0 kHz
     - −0.09 dB
     - 0.1800 mA
     - 416.6 s
   * - 2
     - 21.8 kHz
     - 24.2 kHz
     - 22.5 kHz
     - −0.45 dB
     - 0.1819 mA
     - 316.4 s
   * - 3
     - 25.2 kHz
     - 23.4 kHz
     - 25.1 kHz
     - +0.33 dB
     - 0.1787 mA
     - 356.2 s
   * - all
     - −76.30 dBc/Hz
     - −76.24 dBc/Hz
     - −76.28 dBc/Hz
     - −0.06 dB
     -
     -

The budget column uses each run's realised σ and the hold's roll-off. Over the
540 periods the measured h2 lies 0.06 dB below the budget's, against a
statistical error of 0.35 dB (one standard deviation). The matched column
adds up, through the ring2 sensitivity, the recorded charge of each hold
interval, counted at the first edge one period after it. It follows each
run's measured figure within 0.14 dB and its timing error within about 285
fs rms over a walk of about 4.5 ps, so most of the spread between seeds is the
draw and not the ring. The check covers the budget's density and cycle
conventions and the ring2 sensitivity. It does not cover the frozen decks,
the weighting across device terminals or the other nodes, which the check of
section 3.4 adds.

A line fitted through the increments of 2 to 20 periods was tried first and
read −1.22 dB on seed 1. On random walks of 180 steps that fit reads 0.86 of
the true variance with a spread of 0.41, so it was replaced before seeds 2
and 3 ran.

3.2 Noise per current of the kit's devices
------------------------------------------

The bound rests on long-channel channel noise, 4kT γ gd0 with γ = 2/3 in
saturation and gd0 = gm = 2 I / Vov. The kit's model cards set no noise
parameters, so BSIM-CMG uses its defaults (charge-based thermal noise,
TNOIMOD 0). The six core transistors of the ring were solved at the 16 frozen
points of run ``new`` (commit f43521e), in copies of its frozen decks that
print each device's operating point (``/work/runs/jitter2/op``), and their
white noise into their drain node was read from the noise of the same run. The result is given in the following
table, for the points where a device carries more than 0.3 mA.

.. list-table::
   :header-rows: 1
   :widths: 34 10 18 19 19

   * - Region
     - Points
     - Vov
     - S / 4kT gm
     - S / long-channel
   * - saturation, Vov ≥ 0.15 V
     - 12
     - 0.16 to 0.33 V
     - 0.49 to 1.55
     - 0.56 to 1.18
   * - saturation, Vov < 0.15 V
     - 5
     - 0.05 to 0.10 V
     - 0.58 to 0.69
     - 0.33 to 0.57
   * - triode
     - 22
     - 0.23 to 0.41 V
     - 0.77 to 36
     - 0.63 to 1.19

In triode the long-channel figure is 4kT γ(Vds) gd0, with γ from 1 at Vds = 0
to 2/3 at Vds = Vov and gd0 from the square law. In strong inversion the
kit's devices give about the long-channel noise for their current, and less
where they turn on. With the long-channel noise put
in place of the model's at every point above 0.1 V of Vov, the ring inverters rise by 0.30 dB and the
whole estimate by 0.13 dB, and by 0.31 dB when the band drivers are scaled
with the core transistor of their stage. The kit's lower noise per current is
thus worth about 0.3 dB of the 0.96 dB.

3.3 Outcome
-----------

No lost noise was found. The injected current gives the budget's h2 within
0.06 dB, the 10 fF capacitor on ring2 gives the sensitivity's scale within
0.5 %, and the kit's lower noise per current accounts for about 0.3 dB. The
estimate of −97.26 dBc/Hz is therefore taken as right within these checks,
and the remaining 0.6 dB beyond the bound is not traced. The margin row
stays missed at −0.96 dB, the committed noise sizes stand, and the test of
the committed noise sizes against the bound stays a listed miss.

The comparison of section 3.2 was made at the ring's own bias points, where
the devices mostly turn on or off. The design review of the woltile plan
(section 4, finding 18) ran a ``.noise`` of one saturated device (l = 40 nm,
10 fins, tt, 25 °C) and found γ of 0.60 to 0.66 near threshold but 1.57 to
2.06 for nmos_lvt and 1.47 for pmos_lvt at full gate drive, which is where
the node that crosses mid-supply is driven. The kit is therefore noisier
than long-channel theory where the sensitivity peaks, and the claim that its
lower noise per current is worth about 0.3 dB of the 0.96 dB is withdrawn:
the bound for this kit lies above −165.20 dB, and the lost noise is larger
than 0.96 dB (the review puts it at 2 to 3 dB). That run was not repeated
here.

3.4 Noise of each device group
------------------------------

The check of section 3.1 was extended to the white noise of the two largest
device groups, the ring inverters and the band drivers, of the run of
``signoff sim signoff/woltile.toml jitter --corner tt`` at commit 0da7cce
(run folder ``/tmp/hjit_run2``). Each device of the group has its own seeded
unit Gaussian, held for a fiftieth of a period. For every held node that the
device reaches, a current of the device's sign times the root of its frozen
density into that node multiplies the draw, so that a device between two
held nodes drives both with opposite signs, as its channel does. The root
density is interpolated linearly between the frozen points at the ring's
phase, which is counted from the frozen cycle's osc edge at the kicked
ring's period. The densities are scaled to about −76 dBc/Hz at 1 MHz, 21 to
24 dB above the group's own noise.

The devices are taken in falling order of their share until 99.5 % of the
group's h2 is covered, and a device leaves out a node where its root density
stays below a thousandth of its largest. This gives 7 devices and 11 sources
for the ring group, and 35 devices (99.54 % of the h2) and 61 sources for the
band group. The transient runs with trap at 100 steps a cycle, as the kicked
ring, for 180 periods after the first nanosecond. These runs take the
frozen decks of 0da7cce, in which vgate settles to its DC level (section
3.5). The expected h2 is the
budget's weighting of the injected tables on 720 phases, device by device,
with the hold's roll-off at each harmonic (−0.014 and −0.015 dB), and with
each draw's realised variance.

The results are given in the following table, from ``python3 -m
budget.noise_check`` at commit 6b55d90 on three runs a group, each
``WOLTILE_JITTER_CHECK=/tmp/hjit_run2/spec/jitter/tt/jitter_run.txt
WOLTILE_JITTER_GROUP=ring WOLTILE_JITTER_SEED=1 signoff sim
signoff/woltile.toml jitter --corner tt`` with the group and seed of the
row, at commit 0da7cce (run folders ``/tmp/hjit_chk_ring1`` to
``/tmp/hjit_chk_band3``).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 14 12 12

   * - Group
     - Measured
     - Expected
     - Matched
     - Measured less expected
     - Statistical
     - Measured less matched
   * - ring
     - −75.63 dBc/Hz
     - −76.10 dBc/Hz
     - −75.47 dBc/Hz
     - +0.47 dB
     - 0.35 dB
     - −0.16 dB
   * - band
     - −76.18 dBc/Hz
     - −76.13 dBc/Hz
     - −76.19 dBc/Hz
     - −0.05 dB
     - 0.35 dB
     - +0.01 dB

Both groups agree with the budget within the 0.5 dB limit over 540 periods.
The matched column adds up each recorded draw through the sensitivities of
the nodes it drives. The same sum over 200 fresh draws with each run's own
edges gives the expected figure within 0.00 dB for the ring group and 0.16 dB
for the band group, so the matched sum and the budget's weighting agree. The
measured figure follows the matched one within 0.16 dB, so the ring responds
to each group's own noise, across each device's terminals, as its
sensitivities predict. Most of the +0.47 dB of the ring group is thus the
draw (seeds 1 and 3 drew about 0.9 dB above their mean). The ring's phase
moved by 0.05 to 0.08 of a cycle against the tables over a run. The runs
took 208.4, 262.4 and 290.4 CPU seconds for the ring group and 245.3, 269.6
and 230.5 for the band group, with other runs on the same 8 cores (about
1.36 times the time alone).

3.5 Outcome of the third attempt
--------------------------------

The weighting across each device's terminals (s_drain − s_source) has been in
the budget since ae4d972. The third attempt placed frozen points beside
every ring node crossing, which moved L(1 MHz) by −0.05 dB (24 against 16
points, run folders ``/tmp/hjit_run1`` at 6408dc9 and ``/tmp/hjit_run2`` at
0da7cce), and 64 even points on the kicked ring of ``/tmp/hjit_run1`` gave
−97.35 dBc/Hz, −0.09 dB against its 16. It then injected the
noise of each device group, which the budget follows within 0.47 and 0.05
dB. No lost noise was found: the sensitivity's scale (section 3), the
budget's conventions (section 3.1) and the weighting of the frozen densities
across terminals and over the cycle (section 3.4) hold within their checks,
and the frozen points are dense enough.

The frozen densities are those of the running ring only where the nodes
that are not held settle to their running levels. These were compared at
eight phases, a transient at 100 steps a cycle against the DC of each
frozen deck (run folder ``/tmp/hjit_exp2``, decks of commit 6b55d90). The
band stack nodes of bit 5 agree within 3 mV, but vgate lay 6 to 44 mV off.
With vgate held at its running level through 1 H (commit b191c48, run
folder ``/tmp/hjit_run4``) the estimate stays at −97.31 dBc/Hz. Pinned hard
instead, on the kicked ring of ``/tmp/hjit_run3`` (run folder
``/tmp/hjit_exp3``), it reads −97.15 dBc/Hz, but a pin shorts the gate
switch's noise and the feedback of the stage 1 sources, so that figure is
not taken. The frozen decks still short any noise into run_n, which they
pin.

The figure of merit stays 1.01 dB beyond the long-channel bound, and the 2 to 3 dB that the design review of the
woltile plan (section 4, finding 18) expects for this kit is not traced. The
margin row stays missed, and the test of the committed noise sizes against
the bound stays a listed miss.

4. Notes on the estimate
========================

Note that σΔt lies well below the 2.5 ps the loop was designed for, because
the ring lies about 9 dB below its −88 dBc/Hz target. Tres then sits near
the lowest codes of the TDC, where the threshold spacing is uneven.

The normalised Γ takes its charge swing from the node capacitance, found as
the kick's charge over the voltage step at the end of the 4 ps pulse. The
ring's drivers remove part of the charge within the pulse, so the capacitance
and Γ read high. The phase noise does not use Γ, only the delay per charge.

A ring at −80 dBc/Hz gives 6.4 ps in this loop, both in the budget and in a
per-cycle run of the bang-bang loop. The figure of about 10 ps for such a
ring is not reproduced at a tracking shift of 6 (it lies between shifts 6
and 7), and stands as a listed miss in the budget tests.
