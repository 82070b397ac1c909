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

The ring's impulse sensitivity is taken from one transient with trap at 200
steps a cycle. Charge kicks of 2 fC, 4 ps wide, are placed on ring1 (16
phases), ring2 and ring3 (10 phases each), and kicks of 100 fC on vring (6
phases), one every three periods or more. The ring before the first kick is
the unkicked reference: a line through its osc rising edges gives the edge
times it would have kept, and each kick's shift is the change of the edge
offsets from that line over the settled edges that follow it. The line's
period is moved linearly to the period of the unkicked tail after the last
kick, which takes out a slow drift of the ring. Four kicks at
twice the charge repeat four ring1 phases and show the response is linear.

The device noise is found by freezing the ring at 24 instants of one
unkicked cycle. The ring nodes and vring are held at their transient values
through 1 mΩ resistors without noise, and .noise at 1 MHz (KLU off) reads each
device's noise current into each held node, split into its 1/f part and the
rest. BSIM-CMG through OSDI gives both parts. The ASAP7 model cards set no
noise parameters, so the flicker noise comes from the model's defaults. Each
device is taken at the node where its noise is largest. The bias reaches the
ring through the 160 kHz filter on vbp, so its noise current into vring is
swept from 1 kHz to 1 GHz instead.

With s(φ) the delay per charge of a node at phase φ, a device of white
density W(φ) and flicker density K(φ)/f adds

.. math::

   L(f) = \frac{f_0^2}{2 f^2} \langle s^2 W \rangle
        + \frac{f_0^2}{2 f^3} \langle s \sqrt{K} \rangle^2

where the mean is taken over the cycle. The filtered bias adds
f0² ⟨s_vring⟩² S(f) / (2 f²).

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

The figures below come from ``signoff sim signoff/woltile.toml jitter --corner
tt`` at commit 5b87ace, schematic (bias and DCO with estimated wire loads). The
DCO ran at band 37 and fine code 37, at 6.006 GHz. The ring figures are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Γrms and Γdc of ring1
     - 1.33 and −0.010
   * - Γrms and Γdc of ring2
     - 1.27 and −0.188
   * - Γrms and Γdc of ring3
     - 1.01 and −0.117
   * - delay per charge on vring
     - −5.28 ps/pC
   * - node capacitance from the kick step, ring1 to ring3
     - 678, 698, 584 fF
   * - shift at twice the charge over twice the shift at 2 fC
     - 0.980
   * - tail period less opening period
     - 0.69 fs
   * - 1/f² part at 1 MHz
     - −98.2 dBc/Hz
   * - 1/f³ part at 1 MHz
     - −102.4 dBc/Hz
   * - flicker corner
     - 376 kHz
   * - ring inverters, band drivers, header at 1 MHz (1/f²)
     - −102.0, −100.6, −116.6 dBc/Hz
   * - filtered bias at 10 kHz and 1 MHz
     - −42.6, −106.9 dBc/Hz
   * - fine gain at 6.0 GHz
     - 6.69 MHz a load

The jitter by source is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - ps rms
   * - DCO in closed loop
     - 0.234
   * - sigma-delta pattern
     - 0.223
   * - reference
     - 0.074
   * - TDC quantization
     - 0.059
   * - bias and header
     - 0.038
   * - arbiters and delay cells
     - 0.036
   * - divider
     - 0.031
   * - total (rss)
     - 0.343

The fixed point is σΔt = 0.455 ps, so Tres settles at 0.68 ps, and the loop
bandwidth is 11.2 MHz. The bench took 240 CPU seconds. The phase noise by
source is plotted in ``doc/phase_noise.png``, made by
``doc/plots/plot_phase_noise.py`` from the run's ``jitter_budget.json``.

The row is judged at tt only, but the bench runs at any corner. At ss (band
52, fine code 34) it gave 0.401 ps and −95.9 dBc/Hz at 1 MHz in 284 CPU
seconds, at commit 1b30478, whose reference line was still straight.

3. Notes on the estimate
========================

Note that σΔt lies well below the 2.5 ps the loop was designed for, because
the ring lies about 10 dB below its −88 dBc/Hz target. Tres then sits near
the lowest codes of the TDC, where the threshold spacing is uneven.

The normalised Γ takes its charge swing from the node capacitance, found as
the kick's charge over the voltage step at the end of the 4 ps pulse. The
ring's drivers remove part of the charge within the pulse, so the capacitance
and Γ read high. The phase noise does not use Γ, only the delay per charge.

A ring at −80 dBc/Hz gives 6.4 ps in this loop, both in the budget and in a
per-cycle run of the bang-bang loop. The figure of about 10 ps for such a
ring is not reproduced at a tracking shift of 6 (it lies between shifts 6
and 7), and stands as a listed miss in the budget tests.
