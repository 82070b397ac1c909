.. ==============================================================================
.. failures.rst  design failures met and their fixes
.. ==============================================================================

==========================
woltile design failures
==========================

1. Notes
========

Each failure met while building woltile is kept here with its cause and its
fix. A failure that is not fixed yet also stands in ``signoff/pending``.

1.1 Error lines passed the log check
------------------------------------

The bench library's log check never matched lines that begin with ``Error``,
because ``\b`` in a Tcl regular expression is a backspace, not a word
boundary. A deck with a parse error passed whenever an analysis ran. The
check now uses ``\y``, and a known-answer test covers it.

1.2 Behavioural TDC never reached an operating point
----------------------------------------------------

The Verilog-A timers of the behavioural TDC were driven by a clipped ramp that
is flat past its limit, so at the operating point only a 1 pS leak held the
node and Newton swung it between 0 and 1e12. The BSIM-CMG reference driver
then drifted to NaN, which spread to every node. The timers now approach
their limit with a slope, and the same change was made to the DCO start timer.

1.3 d_cosim hung on a wide output port
--------------------------------------

The Icarus shim of d_cosim holds one 32-bit word for a port, and ngspice hung
with the 90-bit output vector. The wrapper splits the outputs into three ports
of at most 32 bits, which read as one vector in pin order. The shim also
needs the ``.vvp`` suffix in ``sim_args``.

1.4 Loss of lock in normal tracking
-----------------------------------

A loss threshold of 384 on the 256-cycle code sum dropped lock during normal
tracking, where the sum reached 746 of a possible 768 at Tres code 22. The
default was raised to 760. The statistic separates tracking from real loss
poorly and stays a first cut.

1.5 Lock declared while the time error still slews
--------------------------------------------------

From a start error of 60 to 100 ps the first gear wound up 1 to 2 LSB of
integral during the approach, and took 30 to 38 cycles to unwind it before
lock. With a stored Tres code of 22, lock was declared while the time error
still moved, the 16-cycle mean carried the error into the second gear, and
tracking ran away until loss of lock restarted the first gear. After a
frequency step of -1/32 LSB the handover into tracking left the time error at
2.5 Tres. Loading the integrator from its own 16-cycle mean instead of the
fine word's was tried and was worse in every case, because in the first gear
the proportional path carries the frequency error.

The first gear now opens with an approach of at most 8 cycles, proportional
only with beta = 2, that ends at the first change of sign. The approach adds
no integral, and its kicks are kept out of the 16-cycle mean. In the logic
bench lock now comes 17 cycles after the ring fires, and every case holds.

1.6 Divide-by-four ran at half the clock
----------------------------------------

In the toggle stages of the fixed divide-by-four the clock PMOS sat at the
supply end of the first-stage stack, so charge sharing flipped the floating
node and the second toggle switched twice. The clock device now sits next to
the node, as in the 2/3 cells.

1.7 First feedback edge one clock late
--------------------------------------

The divider's first output edge answered clock edge N+1, so the first time
error of a start was the start delay plus the divider latency, about 150 ps at
tt, and a start trim that only adds delay could not cancel it. The reset state
now makes the first edge answer clock edge N.

1.8 Stopped ring without a unique operating point
-------------------------------------------------

The stopped ring and its start flops have more than one operating point, and
the whole-loop deck failed to converge. Every deck now starts from the stopped
state with an initial condition on the ring and start nodes.

1.9 Transistor loop too slow on the default solver
---------------------------------------------------

One reference cycle of the whole transistor loop took 46 s of CPU with the
default sparse solver. KLU brings it to about 20 s, and the loop decks use it.
