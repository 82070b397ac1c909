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

1.10 Long MOS capacitors stalled the solver
-------------------------------------------

DCO load capacitors with a gate length of 80 nm or more raised the Newton
iterations about tenfold, with many rejected steps. Every MOS capacitor now
has a gate length of at most 60 nm.

1.11 Ring started at time zero with uic
---------------------------------------

With ``uic`` the BSIM-CMG internal nodes started at 0 V and kicked the
trim-loaded fire node, so the ring started at once. The decks solve the
operating point with the initial conditions held and no ``uic``.

1.12 Start trim raced the arm input
-----------------------------------

With the trim ahead of the start flop, arm was sampled up to 150 ps after ref
at ss, so an arm change 100 ps after ref took effect one edge early. The flop
now samples arm on ref itself, and the trim delays its output.

1.13 Output duty of 40 % at ss
------------------------------

The first output inverter ran from vdd while the ring swings only to the
header's output, which bent the duty. It now runs from the ring supply with a
wider PMOS, and the duty is 51 to 53 % at every corner.

1.14 Uneven fine steps
----------------------

Fine loads on the gate-switched node ring1 gave steps 10 % larger than those
on the other nodes. The ring1 loads are 20 fins and the others 22, which
keeps every step within 1 %.

1.15 Band 0 overlap at ss and 0 °C
----------------------------------

The first cut of the ring core gave an overlap of 39.6 % at band 0, below the
40 % design target. A core of 186 fins gives 43.1 %, while the lowest
frequency at ff and 0 °C stays at 2.75 GHz.

1.16 Floating TDC load nodes
----------------------------

The first switched load left its capacitor node floating when the bit was
off, so the first cycle after a code change was up to 2 ps off. Each bit now
drives the source and drain of its capacitors from an inverter.

1.17 TDC centre offset from a common delay
------------------------------------------

A common 50 ps base delay, added to keep the outputs past the capture edge,
raised the centre-offset sigma to 1.3 to 1.9 ps in a 64-seed scratch run.
The common delay was removed, and the output latches are gated by ref
instead, which holds the outputs until the next rising ref.

1.18 Arbiter decided twice on a short fb pulse
----------------------------------------------

A plain latch arbiter decided again when the winning input fell first. The
arbiter now precharges only while both inputs are low, and an SR latch holds
its decision.

1.19 Preset search stopped at a band far from the target
--------------------------------------------------------

At ss and ff the loop bench's open runs at bands far below 6.0 GHz had no
feedback edge inside the run, and the search failed on the missing time
error. Only the start-trim runs near the target now need a feedback edge.

1.20 Tightened tolerances doubled the loop run
----------------------------------------------

Charge and current tolerances of 1e-16 and 1e-10, taken over from the TDC
bench to avoid stalls at large steps, made the loop run slower than at 1 ps
steps. The loop decks keep the default tolerances with a 2.5 ps step, which
ran the tt loop without a stall.

1.21 Gear 1 left the phase on one side
--------------------------------------

With gear 1 at β = 2^-2 and α = 2^-8 and every gear step loading the 16-cycle
mean of the fine word, the per-cycle model gave fewer than two code sign
changes in cycles 25 to 40 in 4 of the 16 cases at N = 8 (fine step 0.09 and
0.14 %, Tres 14 and 20 ps, start errors of ±60 and ±100 ps). The mean carries
the phase change over its window, up to about 2 ps a cycle, which a gear 1
step of 0.75 loads a cycle could not turn within 16 cycles. Gear 1 now keeps
β = 1 with α = 2^-6, gear 2 runs at β = 2^-3 and α = 2^-9, and only the step
out of gear 0 loads the mean. The gear sweep (``make gear-sweep``) covers
every N at both step and Tres limits.

1.22 Fast cycle slips were not seen as loss of lock
---------------------------------------------------

The TDC reads the time error modulo a reference period, so after a 1 %
frequency step in tracking the phase slipped a cycle about every 100 cycles
while the code sign turned every 50. The code sum over 256 cycles then never
passed LOSS_THRESHOLD and ``locked`` stayed high. In the tracking gear a step
between the flag and the early code in one cycle is now taken as a slip and
drops lock, which the logic bench's 1 % step case covers.

1.23 Re-search of a ratio started from band 0
---------------------------------------------

After a 3 % stale entry the first gear drove the integrator to zero, and the
new band search of that ratio started from band 0, which took longer than the
4000 cycles that the logic bench allows for recovery. A search after the
integrator saturates low now starts from the band in use, because the ring is
then known to be too slow in that band.

1.24 Entries 3 % stale relock only through a new band search
------------------------------------------------------------

With a stored entry 3 % off, the time error moves about 75 ps a cycle, more
than the first gear can take out before the phase passes half a reference
period. The phase then slips while the integrator drifts to zero, and only
the new band search brings lock, 4.39 µs after the ring fires in the logic
bench. Entries 1 % stale relock in 282.5 ns. This is not fixed yet. A
frequency estimate from the slip rate, or a band count before the relock,
would shorten it.

1.25 Tracking at shift 8 lets the time error sit beyond Tres
------------------------------------------------------------

At TRACK_SHIFT = 8 the tracking gear corrects about 0.04 ps a cycle, so a
residual integrator error or the model's 0.3 ps of jitter a cycle can hold the
time error beyond Tres for 256 cycles, and the code sum then drops lock. The
gear sweep loses lock once in 5 of 128 cases (0.14 % step, Tres 14 ps), and
the logic bench does so at Tres code 22 and with a −1/32 load offset. At
shift 6 the sweep passes all 128 cases, so the reset value of TRACK_SHIFT is
now 6, and the two logic-bench cases pass. The tracking bench with injected
noise must still confirm the shift.

1.26 Early feedback edge read late
---------------------------------

Each TDC arbiter precharged whenever both of its inputs were low, and fb is
only four DCO periods wide (667 ps at N = 15). An fb edge more than 667 ps
early fell again before ref rose, the arbiters precharged, and ref then won,
so at tt and code 22 an fb 0.8 or 1.1 ns early read +3. A hold latch, set when
fb rises while ref is low and cleared after ref_flag rises, now blocks the
precharge, so the early decision stands until ref has risen. A second latch
marks an fb pulse that began while ref was high, so that its tail after the
falling ref cannot set the hold. The tdc bench runs fb 0.4, 0.8 and 1.1 ns
early and late at the 2.5 ns period, with no wrong decision at tt, ss or ff.

1.27 Closed loop at ff stopped late at a 2.5 ps step
----------------------------------------------------

With the repaired TDC and wire loads on every net between blocks, the closed
loop at ff stopped with "timestep too small" at a 2.5 ps maximum step, on a
reference edge as the arbiters resolved (88 ns into the run at N = 15 and
105.5 ns at N = 8). The retry at 2 ps then ran the whole deck again, so the
N = 15 run at ff took 2109 CPU seconds, past the 30 minutes a corner at which
the specification asks for the two-run form. The loop decks now start at a
2 ps step. The N = 15 loop at 2 ps locked at tt (1303 CPU seconds) and ss
(1092 CPU seconds) with no retry, and the solver options of the tdc bench
(rshunt, abstol, chgtol) at 2.5 ps ran slower than 2 ps.

1.28 Centre arbiter off-centre in the loop
------------------------------------------

In the transistor loop the centre decision flips about 3 ps (tt) to 4 to 5 ps
(ss) early of the crossings at the TDC ports, while the threshold search of
the TDC alone puts it at +0.15 ps. The fb edge in the loop comes from the
divider with its own slope, and the search drives both inputs from the same
bench inverters. The phase-domain model takes the thresholds of the search,
so its centre differs from the loop's by that much. The TDC benches now drive
both ports as the top level does, and the divider's output stage brings fb
to the TDC with about the reference's edge (failure note 3.14).

1.29 No recovery from a 2 % step at ss
--------------------------------------

In the model bench the ring stepped 2 % slower or 2 % faster in tracking at
N = 15 loses lock and relocks through the first gear within 1.5 µs at tt and
ff, but at ss neither step relocks within 3.75 µs. The time error then moves
about 50 ps a cycle and slips half a reference period in about 25 cycles,
while the first gear's integral moves the fine code by less than the error
in that time, so the TDC's sign turns before the integrator has caught up.
This is not fixed. A frequency detector ahead of the first gear, for example
a short count of the band counter on loss of lock, would remove it.

1.30 Transistor loop over its CPU budget
---------------------------------------

The loop bench took 1669 CPU seconds at tt (``signoff sim signoff/woltile.toml
loop --corner tt`` at commit 1d1e27e, on a machine shared with four other
runs), of which 1462 s were the closed loop, against about 600 s a corner.
Three causes added up. ngspice lowers trtol from 7 to 1 for the whole circuit
once a deck holds an XSPICE device, so in the closed loop every ring edge
was cut into about ten steps of 1.2 ps, 1418 time points a reference cycle
at a 2 ps step where the open runs take 1250. The nine reference cycles
before the ring fired, while the logic wrote its registers, cost as much as
cycles of the running ring. The preset search took seven open runs of 3 ns.

The closed deck now sets xtrtol to 7, the reference edges before the arm
edge come 1 ns apart, every deck starts at a 3.3 ps maximum step, and the
preset search measures several codes in one open run, in four runs of 1.1
to 4.1 ns. The closed loop then takes 785 time points a reference cycle.
The same command took 811 CPU seconds at tt (commit 869752e) and 902 s at
ss (commit 3558b14), with the same lock figures as before. At commit
4105e6d the identical tt closed-loop deck took 959 s in place of 648 s on
the busier machine, so these times move by half with the load. This is not
fixed at 600 s: the closed loop alone still takes 650 to 960 s on a shared
machine.

1.31 Ring start at ff stopped at a 3.3 ps step
----------------------------------------------

At ff three of the four open runs stopped with "timestep too small" at a
3.3 ps maximum step, 0.18 to 0.51 ns after the ring fired, and the closed
loop stopped 2.6 ns after the ring fired, as the TDC made its first
decision. Each ran again at 2.64 ps, so the ff run (commit 3558b14) took
1214 CPU seconds, 1055 s of them in the closed loop. It locked. The
segment run of bands 32, 48 and 16 at ff ran through at 3.0 ps. This is not
fixed. A first step of 3.0 ps, or a retry at 0.9 of the step, would keep
the retry cheap, once a whole ff run shows that the closed loop runs through
at that step.

With the phase step in lock the ff run again stopped at 3.3 ps on the first
reference edge (0.51 ns) and at 2.64 ps 37.5 ns in, on a reference edge, and
ran through at 1.98 ps, 2032 CPU s in all on a machine running four loop
benches (commit 6ec896e at ff). A 40 ns closed loop at 3.3 ps with gmin of
1e-15 or rshunt of 1e12 passed the first edge but stopped at 12.9 and 11.9
ns, and gear integration and 30 ps reference edges stopped on the first
edge. The loop decks now retry at 0.6 and then 0.45 of the first step,
which drops the late stop at 2.64 ps.

1.32 Lock declared on a ring several percent off
------------------------------------------------

A loop whose ring runs 5 to 7 % off its target slips a reference period
every 15 to 20 cycles, and the TDC, which wraps at half a period, turns its
code at each wrap and at each zero crossing. Every 16-cycle window then held
two sign changes and a code sum within LOCK_THRESHOLD, so ``locked`` rose 17
cycles after the ring fired and stayed high while the ring ran 6.5 to 7.3 %
slow. Slips were judged only in the tracking gear, and the rail counter
waited for ``!locked``, so no new band search started and the loop hung. The
logic now counts the fb edges of each reference cycle on the falling
reference edge (a two-bit Gray counter in the fb domain, synchronised into
the reference domain). Lock needs one edge in every cycle of the code
window, a cycle with none or two is a slip that drops lock in every gear,
the rail counter runs whatever ``locked`` reads, and a lock that has not
come within 1024 cycles starts a band search of that N. The logic bench
prints ``false_lock_cycles``, the cycles with ``locked`` high while the
ring's own 16-cycle mean frequency is more than 0.25 % off N x 400 MHz.

1.33 Stale entries pulled in only by a band search
--------------------------------------------------

The first gear's own integral, 2\ :sup:`−4` of a load a code unit, cannot
follow a ring 3 % off before its phase slips, so an entry 3 % stale relocked
only through a new band search (note 1.24), and a search after the
integrator reached its top rail started from band 0 and took 27 µs. The
logic now steps the integrator on each slip that follows another slip the
same way, by 896 / Δ fine loads, Δ being the cycles between the two slips,
because a ring off by a fraction e of its target slips every 1/e cycles and
the fine range is about 64 loads over 7.1 %. Where the step would leave the
fine range, or the integrator rests at a rail for 16 cycles, the ring is
stopped for a cycle and started again in a nearby band, with the integrator
moved by about 180 / N loads a band, instead of running a band search. A
search, where one is still needed, starts 16 bands below the band in use
after the top rail.

1.34 Feedback edges of the logic bench's model miscounted a band search
-----------------------------------------------------------------------

The logic bench's per-cycle model first gave each reference cycle the fb
edges that its wrapped time error implies, one a cycle less one at each slip
of the ring being slow. That holds only while the ring drifts less than half
a reference period a cycle. A band search runs the ring at ratio 15 from
2.5 to 8.6 GHz, far off that, and the band counter read about a quarter of
the true count, so every cold-start entry went wrong. The model now runs the
divided clock free from the firing edge while a search counts, and gives
per-cycle edges otherwise.

1.35 A restart seen as a slip
-----------------------------

The edge count's synchroniser still held two cycles from before a start when
the loop began to run, so the stopped cycle read as a slip right after a
band restart, and the frequency aid took it as a first slip two cycles from
the start, a step of the whole fine range. The count now waits two falling
edges after run rises before it judges a cycle.

1.36 A 1 % step in tracking cost a relock
----------------------------------------

At N = 15 a 1 % frequency step moves the time error 25 ps a cycle, while the
tracking gear corrects about 0.01 % a cycle, so the phase slipped after
about 50 cycles, lock fell, and the loop relocked through the first gear
200 to 280 cycles later. The gears now fall back to gear 0 with lock held on
a run of 16 outer codes of one sign, and climb again once the code turns.
In the logic bench a step of ±1 % then settles with no unlocked cycle, and
±2 % within 660 ns after a relock.

1.37 Tracking held off its windows by false slips
-------------------------------------------------

With lock needing the fb edge count, the tracking bench at ss (commit
782eab6, ``signoff sim signoff/woltile.toml tracking --corner ss``) read a
Tres error of 151 % with 796 unlocked cycles. Tres had stepped down to code
1, where white input noise met the slip rule of the tracking gear (the
flag, then three early codes) every few hundred cycles. Each loss of lock
restarted the gears, and the resolution loop holds its accumulator for a
window after every gear change, so Tres stayed at code 1 with about 90 flags
a window. The edge count sees every true slip within three cycles, so the
code pattern is no longer used, in any gear.

1.38 Lock declared across a kick of the frequency aid
-----------------------------------------------------

The model bench at tt (commit 856b518 with the slot changes after standby,
``signoff sim signoff/woltile.toml model --corner tt``) read 33 false-lock
cycles. At cycle 46144, in gear 2 with \|Δt\| below 1 ps, the logic's edge
count found no fb edge in one cycle and one in the next, so it dropped lock
and the frequency aid stepped the integrator by 8 loads 16 cycles later.
The lock window still held the codes from before the step, and lock rose
three cycles after it on a ring 0.3 to 0.6 % off. A kick of the aid now
starts the lock window again. The missed fb edge itself lies in the model:
the fb crossings that the bridge reports come 7 ps after the rising
reference edge in those cycles, far from the falling edge where the logic
samples its count, and its cause in the d_cosim event order is not traced
(pending ``model_fb_edge``).

1.39 Stored entries stale after the die drifts
---------------------------------------------

The table kept each entry as its band search or band restart left it, and
a re-search of the active N replaced that N's entry, so the drift that the
loop had followed was lost. At fixed codes the ring moves -10.9 % over 0 to
105 °C, and after such a drift at N = 15 the other seven entries stood
stale by the whole of it. A ratio step to N = 8 then had to pull in
-11 %. The sequencer now keeps the codes that the active N started from and
the drift of the codes last held in lock from them, in sixteenths of a fine
load, with each band worth about 180 / N loads of that N. A band restart or
re-search changes the codes but not the start codes, so the drift survives
it. At standby and at a ratio step the code table writes the active entry
from the codes held in lock, adds the drift to every other entry, and brings
each back within 16 to 48 loads one band a cycle with its own band step,
the new N's entry first. A ratio step waits in the old N, with the ring
running, until that entry is done. In the logic bench the lock of case (j)
then came 26 cycles after the write instead of 22.

In the logic bench (``signoff sim signoff/woltile.toml logic`` at commit
4049dc1) a -11 % ramp at N = 15 went through 6 band restarts, and the step
to N = 8 then found its entry 0.12 % off and locked 75.0 ns after the write
with no band search. After a -11 % step and a forced re-search of N = 15 the
entry of N = 8 was 0.02 % off (75.0 ns). With the start codes reset at the
re-search (a local change of the sequencer, run on case (q) alone and not
committed), the same case read an entry 11.00 % off and locked after 480.0
ns. The bench's own DVFS check waited for the firing edge within 10 cycles
of the write and now waits for the ring to stop first.

In the model bench (``signoff sim signoff/woltile.toml model --corner`` tt,
ss and ff at commit 442714d) the ring was stepped from nominal by -11.3 % at
N = 15 in four steps of 2.5 to 3.2 %, with 3, 5 and 3 band restarts and no
band search. The step to N = 8 then found its entry 0.85, 0.55 and 0.95 %
off and locked 300.0, 162.5 and 302.5 ns after the write, with no search.
Ratio steps with the ring scaled by +6, -9, +9 and -6 % while it was stopped
locked within 617.5, 992.5 and 582.5 ns at tt, ss and ff, with no search and
no false-lock cycle.

1.40 Fine word glitches at an integer carry
-------------------------------------------

The fine word reaches the ring in two parts. The integer drives the
thermometer loads from the reference domain right after the reference edge,
and the fraction reaches the dither load through the holding registers and
the pointer synchroniser and accumulator of the sigma-delta. The holding
registers took the registered fine word, so the fraction arrived on the next
edge and three to four clk_sd periods after it, 1.8 to 2.1 reference cycles
after the integer at N = 15 (failure note 2.10). When the word crosses an integer, the new
integer runs with the old fraction until the modulator takes the new level,
so the ring runs up to one load off for most of a reference cycle. In the
transistor loop at tt (loop bench, commit 6ec896e) the integrator sat at an
integer boundary, and reference cycles with the same code and the same
thermometer ran DCO periods up to 0.19 ps apart, one fine load or 2.8 ps of
time error a reference cycle. Under code −1 in gear 1 the time error rose
0.4 to 6.0 ps a cycle at tt, against a steady 2.4 to 3.6 ps at ss, where
the integrator sat mid-load, and the limit cycle at tt spanned −8.7 to
+6.3 ps. In tracking the proportional path is a fraction of a load, so a
carry there is a step of one load for most of a cycle, large against a Tres
near 0.7 ps. The holding registers now take the next word's fraction on
the edge that sets the integer, which leaves 0.8 to 1.1 of a cycle at
N = 15 (failure note 2.10). The rest is not fixed (pending
``fine_carry_glitch``): a fix would take the integer and the fraction from
the same word in the clk_sd domain, at the cost of about half a reference
cycle of loop latency. It is not built or run. The phase-domain model still
applies the whole word at once (pending ``model_fraction_lag``).

1.41 Gear falls after a gear step at the tracked Tres
-----------------------------------------------------

The tracking bench relocks at N = 15 and steps to N = 14 and back with the
Tres code that tracking left and the white case's noise. Lock held through
every gear at every corner, but at tt and ff the gears fell back to gear 0
with lock held once in the relock and once in the step to N = 14, both at
Tres code 4 (``signoff sim signoff/woltile.toml tracking --corner ff`` at
commit 1813aa9, and the same bench at tt at commit 9f77e7f, whose falls were
counted from its cycle log with the figure code of 1813aa9). At both corners
the relock reached the tracking gear after 592.5 ns and the step after
937.5 ns, against 417.5 ns for a start without a fall. At ss (Tres code 3)
no fall occurred.

At a gear step the phase lies wherever the limit cycle of the previous gear
left it, up to about 15 ps in gear 1, and the next gear's proportional step
is eight times smaller (0.375 fine load at code 3 in gear 2, about 1 ps of
phase a cycle, and 0.047 load in gear 3). The offset therefore takes tens
of cycles to remove, and at a Tres of 0.85 ps each of them reads an outer
code, so a run of 16 outer codes of one sign sets off the fall-back that is
meant for a frequency step in lock. At the Tres of the noiseless model bench
(about 19 ps) the same offsets read ±1, which the rule does not count. The
white case itself stayed in gear 3 from cycle 300 to its end at every
corner. A fix would count the run of outer codes after a gear step only
once the code has turned sign in the new gear, as the first gear's approach
does. It is not built (pending ``tracked_tres_gear_falls``).

1.42 Unknown start trim after a drift shift
-------------------------------------------

In the clean-clone run of .ci/run on commit b2dcf90 the tracking bench
stopped on an unknown start trim in the model's cycle log, three cycles
after the standby that follows its white case. That bench starts the loop
from the preset registers, with no calibration, so the entry of N = 15 had
never been written. The drift shift at standby made that entry valid with
the band and integrator held in lock but left its trim, a flop without
reset, unwritten, and the relock fired with it. An entry that a shift makes
valid now also takes the start trim in use.

1.43 Planted model fault past its time-out
------------------------------------------

In the CI run of commit 13beb75 the copy of the planted model fault
(fault_model_tres) had not finished after the 60 minutes that signoff gives
a fault: its loop bench at ff was still running, so the run ended in SIGNOFF
FAIL. That fault runs the whole transistor loop again at three corners, one
after another (signoff runs a fault's benches with -j 1), for a patch that
changes only the model: about 900, 1000 and 1500 CPU s on an idle machine.
At ff the closed loop and the open preset runs stop with "timestep too
small" at a 3.3 ps maximum step and run again at 1.98 ps (failure note
1.31), which made the ff loop bench the longest bench of the run (1406.8 CPU
s in the spec phase of the run of b2dcf90).

Runs on decks of the ff loop (ngspice alone, a 3.3 ps step) did not find one
cause. In the closed loop the first stop came 8 ps after the first
reference edge, with no node named. With the TDC outputs taken off the
logic's input bridge, or with 25 ps reference edges, the first 1.2 ns ran
through (those decks were not run further). Hysteresis on the bridge of the
TDC outputs moved the stop to 13.5 ns, and on every bridge (with the logic
reading the band between as 0) to 3.8 ns; rshunt of 1e8 and reltol of 2e-3
moved it to 11.9 and 13.6 ns, each on a later edge. gmin of 1e-10, cshunt,
minbreak, itl4 of 30 and 100, and other bridge delays or thresholds changed
nothing. The open decks stop on the reference drivers instead. A tt
closed-loop deck at a 6.6 ps step stopped on its first edge as well, so the
stops come with a large step on the fastest edges, and the decks keep their
smaller retry steps.

The transistor runs of the loop bench (preset, Tres search, closed loop) are
now kept under build/reused_runs, under a key made of everything that ngspice
reads for them: the deck with its folders written as names, every file that
the deck, the corner header and the netlist include, the .spiceinit that
signoff gives with each OSDI library that it loads, the d_cosim program and
the ngspice version. A run with the same key is taken from there, and the
bench prints how many runs it took (reused_runs). The copy of the planted
model fault holds the build of the spec phase, so it takes the transistor
runs and runs only the model. The model runs are never reused. In the first
clean-clone run with it (commit 15751df) the copy took only the TDC runs:
the key listed the files by their paths before the folders were written as
names, and the copy's root sorts in another place, so the decks that include
the top netlist from the root had another key. The files are now listed by
their names, and a test runs a copy whose paths sort the other way.

In the next clean-clone run (commit e4b60f2) the copy took every transistor
run at tt and ss (17.7 and 15.8 CPU s for the whole bench) and the fault was
caught (step_error_pct 35.56 and 32.74 %), but at ff the stored closed loop
held the spec phase's command.log: the bench had printed its retry line into
it while the run went on, so it counted as a file that the run had written.
Taking the run back replaced the fault's own log, which then lacked
step_error_pct and cpu_s, and make cpu-table stopped on it. The bench's log
and the decks are no longer kept, a stored run that holds a bench log fails,
and a test writes both while a run goes on.

The store broke a rule of the project: a fault must run what it judges, and
no run is kept for another. It is removed with every read of it, and the
copy of the planted model fault runs the transistor loop again at every
corner, at the cost of the spec phase's loop bench.

1.45 A phase step past the stop time
------------------------------------

The loop bench accepted a phase step of up to a quarter reference period,
but its stop time lay only 100 ps past the edge that closes the last row. A
step that delays the later edges by more than that, such as 150 ps, moved
that edge past the stop, and the bench stopped with "reference edges needed"
after the whole transistor run. The stop time now adds the step where it
delays edges (loop::stop_time), and the bench counts the edges up to the
stop before the run and refuses a run that they do not close
(loop::check_edges, tests of a 150 ps step in tests/loop_deck.test).

1.46 TDC latches at mid-supply stopped the ff loop
--------------------------------------------------

At ff every open preset run and the closed loop of the loop bench stopped
with "timestep too small" at a 3.3 ps maximum step, 8.25 ps after the first
reference edge, and ran again at 1.98 ps. From the operating point the
TDC's four output latches sat at 0.352 V, near mid-supply, and resolved on
that edge. The top-level decks now hold them at the decisions of a stopped
ring (lo low, mid, hi and flag high, each complement opposite), and the
first open run and the closed loop then pass that edge at 3.3 ps.

A second stop remains. At 3.3 and 2.97 ps the first clock-buffer and
divider edges after the ring starts stop the run, 0.38 to 2.2 ns into the
preset runs and 0.6 ns after firing in the closed loop. gmin of 1e-9, itl4
of 100 and pivrel of 0.1 left the stop time unchanged, while abstol, vntol,
rshunt, cshunt, chgtol, reltol, gear integration and xmu moved it without
clearing every run. The preset runs run through at 2.64 ps and now retry
at 0.8 of the step. The closed loop stopped at 2.64 ps 32.5 ns in, so it
keeps its retry at 0.6 of the step. This is not fixed, and the ff loop bench
stays the costliest loop corner (1580.9 CPU s at commit ca04881 with the
2.64 ps try, on a machine loaded to about 15 jobs).

The stops start on the divider's edges: with the divider taken out, the
start decks ran 3 ns at 3.3 ps, and with the clock buffer taken out they
still stopped. No single part of the divider is to blame, since removing
the divide-by-four, the second toggle or the output logic each moved the
stop without clearing it. The default charge tolerance (chgtol, 1e-14 C)
lies far above the charge of the divider's dynamic nodes (about 1e-16 C),
so the step stays at its maximum through every edge, and after one failed
solve the retries fail down to the smallest step. A chgtol of 5e-17 ran the
whole ff loop at 3.3 ps (1330.2 CPU s against 1580.9, commit 1d5e09d) but
raised the phase-step difference against the model to 24.62 %, over the
20 % of model_agreement, so it was taken back and the retries stay. Whether
that difference comes from the tolerance or from the 3.3 ps step was not
isolated.

The same change moved the preset search off the whole deck. The band and
fine codes are found on the bias, DCO and clock buffer with a copy of the
divider's clock input inverter on osc, whose frequencies at tt came within
0.006 % of the whole deck's, and the start trim on the same blocks with the
divider and copies of the TDC's input inverters as the loads of ref and
clk_fb. The preset took 32.1 and 23.7 CPU s at tt and ss (commit cfe03bc)
against 113.0 and 98.5 s in the clean-clone run of ff134db.

1.44 Ratio and standby writes on sequencing edges
--------------------------------------------------

Four races of the sequencer were shown on the logic bench's phase model. A
standby or disable taken on the edge that decided a band restart kept the
restart pending, and the next start then fired the N in RATIO in the old N's
band. A RATIO write left ``locked`` high for 7 to 9 cycles while the ring
still ran at the old N. A standby written during a re-search let the standby
shift write the pre-search codes back over the search result, because the
held codes and the drift followed only the codes held in lock. A RATIO write
while the loop recovered from a supply step shifted the table by the drift
of the last lock and fired the new N as far off as the step.

Standby entry and disable now drop a pending restart, and a restart keeps
its own N and trim. The held codes and the drift also follow every band
restart and every search result of the active N, and a standby taken on the
edge where the aid has a restart ready holds that restart's codes. The pin
and STATUS.locked need the ratio in use to equal RATIO. A ratio step waits
for 16 locked cycles after the write whose code sum stays within the lock
threshold.

Two faults of the first form of the fix were found by the new cases of the
logic bench. The readiness of the ratio step was taken from the counters as
they stood before the write edge, so a write in a long lock was taken on
that edge and the run with the ring 4.5 % fast put N = 15 at 6.29 GHz. The
write edge is now never ready. With HOLD_LOOP one edge before the restart
edge, the standby shift still used the drift of the last lock, and N = 8
fired 4.96 % slow and did not lock within 240 cycles in the full bench, in runs of the logic bench before commit bc29412 (232
cycles when the cases ran alone). That standby now holds the aid's restart
codes, and N = 8 fires 0.29 % slow and locks in 40 cycles (logic bench at commit bc29412). A standby written
before the aid has decided a restart still shifts by the last lock's drift,
which the stale-entry relock then corrects.

The first form also asked the 16 cycles for two sign changes, as the lock
rule does. In the model bench at tt the DVFS step with the ring 3 % slower
then waited 110 cycles after its write, while the loop at N = 15, still
settling from its relock, held code −1, and locked 747.5 ns after the write
(``signoff sim`` at commit e1461be; 500 ns in the CI run of e4b60f2). The
ratio step now asks only for the code sum and one feedback edge a cycle, and
the same case locked in 582.5 ns (commit 689e6a2). The model
bench's tour of every N, one RATIO write every 12 cycles, was never taken
with the wait, so its entry figures were missing; the tour now holds each N
for 60 cycles.


2. Phase model
==============

2.1 Time reversal in the Icarus shim
------------------------------------

The first model runs stopped with "time reversal in Icarus Shim VPI" during
calibration. At each stop of the ring the divided phase was pulled back from
thousands of cycles to its start value within a few picoseconds, and its
clipped sine sent a burst of clk_fb edges that failed Newton and made ngspice
reject the step after d_cosim had already moved on. clk_fb is now held low
while the phase is pulled back, and the pull settles in 20 ps instead of 1 ps,
so the stiff hold no longer rings under trap. No run since has reported a
reversal.

2.2 Model slower than 500 cycles a CPU second
---------------------------------------------

With a pulse reference of 100 ps edges the model ran about 300 reference
cycles a CPU second. Every ramp corner was a breakpoint after which ngspice
restarted from a step of a few picoseconds, about 26 steps a cycle, and each
comparator change cost a d_cosim call of about 0.3 ms. The reference is now an
XSPICE digital oscillator, the TDC decisions are held in XSPICE flip-flops
that reach the logic together with clk_ref, and clk_fb runs only during a band
search. The model runs about 7 steps and 2 d_cosim calls a cycle, at 800 to
1000 cycles a CPU second.

2.3 Loss of lock unseen while the loop slips cycles
---------------------------------------------------

A 1 % frequency step in tracking at N = 15 is far beyond what the tracking
gear corrects, and the time error runs away by tens of nanoseconds. The TDC
wraps the error into one reference period, so its code changes sign every half
slip, the 256-cycle code sum stays small, and ``locked`` stays high through
the whole run (``step1_unlocked_cycles = 0``). The loop never returned to the
first gear. The logic now drops lock in the tracking gear when the decisions
jump between the flag and the early code in one cycle (note 1.22).

2.4 Tracking at N = 8 drifts to a loss of lock
----------------------------------------------

After a DVFS step to N = 8 with stored codes at tt, the handover into
tracking leaves the ring about 0.007 % slow. The tracking integral removes it
only over several hundred cycles, the time error drifts to 53 ps, the 256-cycle
sum trips loss of lock for 44 cycles, and the first gear takes the loop back.
The re-acquisition gave a 16-cycle frequency error of 0.161 %, so the DVFS
frequency row was missed at tt (0.0044 % at ss, 0.0001 % at ff). With the
tracking shift at 6 (note 1.25) the model holds |dt| within 0.40 ps at N = 8
for 5 µs with no unlocked cycle, and the row reads 0.0004 % at tt.

2.5 First time error of a start not trimmed per N
-------------------------------------------------

The sequencer first stored the START_TRIM register value in every table
entry, so the start trim was not measured at cold start. The first time error of a start
from a stored entry then runs from about -120 ps at N = 8 to +29 ps at N = 15
at tt (``cal_nNN_first_error_ps``). A trim that only adds delay cannot cancel
the early errors at low N. The sequencer now measures the trim of each N at
cold start with three restarts, a binary search on the sign of the first
code, and the first time errors at tt now run from -37 to +29 ps.

2.6 Run folder with a capital letter
------------------------------------

A model run in a folder whose path holds a capital letter never started its
logic. ngspice 45 lowercases the ``sim_args`` strings of d_cosim even when
they are quoted (its ``listing`` shows them lowercased), so Icarus reported
"Unable to open input file" and ngspice then either ran to the stop time
without logic or hung. Quoting the path does not help. The deck now names
the ``.vvp`` file, the script and the cycle log bare, and ngspice runs inside
the run folder. Run names must be lower case. The tcltest
``model_run.test`` runs a 40-cycle preset start from a folder with a capital
letter under a 30 s time-out and compares it with the same run from a
lower-case folder. Without the fix the run hangs and the test fails at the
time-out.

2.7 DVFS figures of a refused ratio write
-----------------------------------------

The model bench printed a lock time for every ratio step without checking
the N at which the ring ran. With codes 3 % stale at ss the step to N = 8
lost lock and started a band search, and the step back to N = 15 came
1200 cycles later while the search still ran. A write to RATIO during a
search is illegal and changes nothing, so the ring relocked at N = 8 and
the bench read that lock as the lock at N = 15. The peak of each step also
counted the cycle of the write, in which the ring still runs at the old N.
Every step that locks now has its ring checked against the new N from the
lock on, from the ring's own frequency within 1 %. The check found this case
at ss (ring at 7.9999 times the reference 1480 ns after the write). Each
ratio step of the script now waits for cal_busy to fall, as software must,
STATUS.write_error is read at the end of the run, and the peak is taken
from the restart.

The check first stopped the bench with an error. With the planted fault of
the fine loads the 3 % stale step down then locked 10 ns before its segment
ended, too few cycles to judge, and the error voided every row of the run,
which counts as a crash rather than a catch of the fault. A step whose ring
runs at another N is now given as not locked, its frequency error as 100 %,
and it is counted in ``dvfs_wrong_ratio_steps``, which the project's row
``dvfs_ring_ratio`` holds at 0. The check needs one running cycle after the
lock, because the noiseless model's ring frequency at a lock tells N apart.

2.8 Model agreement that could not fail
---------------------------------------

model_agreement compared the time for the start error to fall to a quarter
of its first value. Within that band every cycle reads +3 and the first gear
runs proportional alone, so the time error falls about 17 ps a cycle on both
sides, and the model, which takes its fine gain from the same run, agreed by
construction (3.4, 1.9 and 3.4 % at tt, ss and ff). The loop bench now steps
the reference 1.5·Tres later in lock and compares two things: the whole start
trace after the first sign change (rms difference over the start error) and
the response to the step from the first cycle that the loop has acted on
(largest difference over the step). The model meets the step from the cycle
of its own free run whose time errors best match the transistor's, because
two limit cycles drift apart in phase. A patch that halves the model's Tres
(``tests/faults/fault_model_tres.patch``) is a fault of the sign-off.

Two differences had to be removed from the model first. Its TDC flip-flops
took the comparators of the last analog point, up to 625 ps ahead of the
edge (failure note 3.11), so the model read +3 at 18.4 ps where the
transistors read +1 at 15.5 ps. The loop bench's model deck now has a
breakpoint 4 ps ahead of each edge, as the noise decks have. The model also
took the TDC centre of the threshold search, while in the loop the centre
arbiter decides 3.1 ps (tt) and 4.6 ps (ss) early of the crossings at the
TDC ports (failure note 1.28), so its limit cycle sat off the transistor
one's and the response to the step differed by 25 % at ss. The bench now
moves the four thresholds of the model to the centre that the loop's own
decisions give, from the first sign change to the step. With both, the
model at tt and ss differs from the transistor traces by 6.6 and 3.4 % on
the start and 3.5 and 10.4 % at the peak of the step response, and the model
with half the Tres by 35.7 and 32.6 % at the peak (model runs on the
transistor traces of the loop bench at commit 6ec896e).

In the clean-clone run of .ci/run on commit b77d33b, stopped once its loop
bench had run, the ff loop, whose preset moved with the smaller retry step
of its open runs, read +1 at −2.30 ps just before the step, and the model's
matched cycle read −1 at
−2.38 ps, 0.09 ps either side of the loop's centre. The two met the step
with fine codes two loads apart, and model_agreement read 22.67 % at ff.
The model's step now goes only to a cycle whose last two codes equal the
transistor's, where there is one. On the traces of that run the model then
reads 6.61, 10.33 and 10.80 % at tt, ss and ff, and the model with half the
Tres 35.56, 32.75 and 19.29 %.

2.9 Model agreement decided by chance
-------------------------------------

A review found that the measure of note 2.8 passed a model with 30 % too much
DCO gain and that its start half could not fail. The start half was
normalised by the first time error but compared only the limit cycle after
the first crossing, a few ps against 86 ps, so every model scored 5.7 to
8.6 %. The step half met the step from a model cycle matched by pattern
within six cycles, so the model met it with other integrator and gear
counters, and a gain within 3 % could read anywhere from 2.4 to 83 %.

The start half now compares the approach, from the first cycle to the first
crossing, over the first time error. For the step, the logic wrapper of the
transistor run (woltile_cosim.sv) writes a trace of the TDC decisions and of
the loop filter's state every cycle. The model's step run replays those
decisions into its logic up to the cycle before the step, and a reference
step sets its time error to the transistor's at the step, so both loops meet
the step from the same state. The bench compares the two logics' integrator,
fine word, gear, gear count and lock there and fails on any difference.

That check failed on its first run, on the behavioural loop: the model's
gear count was one cycle ahead. The model's divider gave a rising fb edge at
the firing edge, because a started ring's divided phase lies just past a
whole cycle, where its clipped sine is high; the transistor divider gives
none. The logic's edge count saw its first edge a cycle early, so lock and
the gear step came a cycle early in the model. The model's fb is now held
low until the divided phase has passed 0.75 of its first cycle, where the
sine is low, and the two states agree. The model bench at tt gave the same
relock (57.5 ns) and DVFS (107.5 ns) figures with the change (signoff sim
signoff/woltile.toml model --corner tt at commit 067f8ba).

On the tt run that the CI run of bdb8132 also made (first time error
86.11 ps, loop bench at commit 067f8ba), the fitted model now reads 3.59 % on
the approach and 12.59 % on the step, against 6.61 and 3.63 % before. Most
of the step figure comes from the sigma-delta: the transistor loop's fine
fraction reaches the ring as a dither pattern that moves a cycle's time
error by up to about 3 ps, and the noiseless model takes the fraction
itself.

The same state showed two errors of the model's band line, which the
pattern match had hidden. A tt run whose start trim aims at 65 ps stopped
once with "timestep too small" and ran at a 1.98 ps step instead of 3.3 ps.
The ring then ran 0.085 % faster than in the preset search's open runs at
3.3 ps (the trapezoidal rule's phase error falls with the step), the model's
time error drifted 100.66 ps from the transistor's over the 41 replayed
cycles, and the fitted model read 20.16 % on the approach and 35.05 % on the
step (loop bench at commit 067f8ba). The first fix measured the band's fine
codes 32 and 16 again after the closed run, at its own step, in every run.
At ss that run put the band 0.18 % fast, because its first segment began
0.2 ns after the ring started, before the ring's supply behind its
decoupling had settled; the preset search measures each band after another
segment. The model then drifted 184.88 ps over the replay and read 68.77 %
on the step (loop bench at ss, commit 2974f27); loop::model_response run
on that run's record with the preset search's band gave −1.25 ps and
16.68 %. The bench now takes the
preset search's band wherever its open runs ended at the closed run's step,
and otherwise measures it again at that step after a first segment that
only settles the supply. The model on the 1.98 ps record then drifts 7.99 ps
and reads 15.22 % (loop bench at commit 2974f27, whose measuring run had no
settling segment; the case lies under 20 % as recorded). The known-answer
tests of tests/agreement.test give each variant's figure on three recorded
runs.

The first form of those tests ran the three records side by side, one child
tclsh each. In the clean-clone run of .ci/run on commit 3546eaf pinned to two
cores, none of the three ended within its 600 s time-out, and make test
stopped the run before the sign-off; alone on six cores the same test took
about 20 s. Each model run holds ngspice and d_cosim's Icarus thread, which
wait on each other. The records now run one after another, and the test took
21.2 s pinned to two cores (commit 3546eaf with that change).

2.10 Fine fraction taken at once by the model
--------------------------------------------

With the divider's new output stage (failure note 3.14) the loop bench's
model_agreement read 22.60 % at tt against its limit of 20 %, and 5.27 and
5.91 % at ss and ff (``signoff sim`` at commit a6d8bca); a 2/3-fin NAND into
a 16-fin inverter had read 8.99, 21.10 and 16.18 %. The step in lock met
other fine codes in each run. In the transistor run at tt the ring's period
moved on the edge after each new fine word by its integer part alone.

The fine word reached the ring in two parts: the thermometer loads took the
integer of the next word on the edge that set it, while the sigma-delta's
holding registers took the fraction of the registered word, the one before,
and its synchroniser and accumulator passed it to the dither load three to
four clk_sd periods after the next edge, 1.8 to 2.1 reference cycles after
the integer at N = 15. The model took the whole word at once. Taking the
fraction two edges late in the model alone brought the nine transistor runs
above and the three recorded runs of the agreement tests to 2.7 to 18.9 %
(model runs on their records), and every approach from 2.2 to 9.5 % down to
1.1 to 3.0 %, so the lag is real; but the tracking bench then read 7.0,
18.7 and 11.1 % at tt, ss and ff (15.3 to 24.9 % in the noisy case). A lag
of the right length as an intra-assignment delay in the model stopped
d_cosim with a time reversal, because the Icarus shim takes no event that
ngspice has not asked for.

The holding registers now take the fraction of the next word on the same
edge as the thermometer (commit 7518b52), which leaves 0.8 to 1.1 of a
cycle at N = 15. On the transistor loop of that logic the model, which
still takes the whole word at once, scores 16.56, 2.98 and 6.44 % at tt, ss
and ff (model runs on the loop bench's records). Two models of the lag that
is left were run in scratch copies on that logic: the fraction one edge
late puts the tracking bench's noisy case at 7.77, 24.08 and 2.01 % at tt,
ss and ff, and each cycle's time-weighted mean of the fractions that the
ring sees, with a lag of 2.5 clk_sd periods, at 2.75, 17.60 and 0.81 %
(white case 7.27, 9.61 and 7.34 %), against the 15 % of
tres_tracking_noisy; the model in use reads 2.48, 7.76 and 6.97 % (clean-clone
run of .ci/run on commit 7518b52). The tracking gear works in the fraction, and the lag adds to its
loop delay. The model is not changed, and the noisy case at ss is not met
with the lag in the model (pending ``model_fraction_lag``).

3. Noise, mismatch and wire loads
=================================

3.1 Flag at 2.07 to 2.64 spacings
---------------------------------

The flag cell was driven by the slow ref_hi edge, and only ref_flag carried a
5-fin base, so the flag arbiter sat 2.07 to 2.46 arbiter spacings from the
centre at tt over codes 8 to 127 (up to 2.64 at ss). Alone this puts the
converged Tres 5 to 16 % low. Both flag cells now carry the same one-fin base
and a one-fin, 150 nm trim in the pull-down, and the flag sits at 1.94 to
2.07 spacings over codes 8 to 127 at tt, ss and ff.

3.2 Threshold search too coarse at 2.5 ps
-----------------------------------------

At a 2.5 ps maximum step the spacing at code 8 read 1.617 ps, against 1.448 ps
at 1 ps and 1.435 ps at reltol 1e-4, and the flag ratios scattered by ±0.1
from code to code. The searches now run at 1 ps. Saving only the output
vectors of each probe took the tdc bench from 301 to 215 CPU seconds at tt
with the same figures.

3.3 Mismatch search that does not bracket
-----------------------------------------

At ss the hi threshold of mismatch_01 lay at 5.72 ps, above the top of its
search window (5.52 ps). A search that does not bracket now runs again in a
window twice and then four times as wide, and fails after that. The first
mismatch bench took 634 CPU seconds at tt. Windows centred on the nominal
threshold, fewer halvings for the side arbiters and output-only saves took it
under 8 CPU minutes.

3.4 Kick windows at group boundaries
------------------------------------

The kick plan of the jitter bench stepped a whole spacing from each phase, so
a lower phase after a group landed 2.07 periods after the kick before it, with
no settled edge in between. Each kick now waits at least three periods.

3.5 Operating point of the frozen ring
--------------------------------------

Gmin stepping failed on every frozen deck of the jitter bench before source
stepping found the point, which cost 11 of each deck's 12 CPU seconds. The
decks now set ``gminsteps=0``, which gives the same operating point to seven
digits.

3.6 Flicker case beyond the Tres range
--------------------------------------

A flicker case with the budget's flicker corner raised tenfold drove σΔt to
12.5 to 13.7 ps, put 1.5·σΔt above the Tres of code 127, and lost lock for 16
to 48 cycles. The flicker case now raises the corner fourfold.

3.7 Loss of lock from white input noise
---------------------------------------

With the noise sizes of the jitter bench, white input noise of 0.37 ps rms
dominates the TDC input, and Tres converges near code 2. The slip detector
took any step from the flag to the early code in one cycle as a slip, which
white noise alone makes about once in 10,000 cycles at Tres = 1.5·σΔt. The
tracking run at tt lost lock every few windows from code 4 down, and each loss
held the resolution loop for a window. A slip now needs two more codes on the
far side, which a real slip gives at once and noise gives about once in
several million cycles. The logic bench's 1 % step still declares loss of
lock (54 cycles after the step).

3.8 Stage 1 silent in the frozen ring
-------------------------------------

Source stepping settled the start and stop flops of every frozen deck in their
stopped state (run_n at 0.70 V), so the gate switch was off, Nkeep was on at
ring1, and the stage 1 pull-ups gave no noise (ncorep1 read at most 0.02
pA/√Hz at ring1 over all 24 points at commit 1d1e27e). The estimate gave
-98.07 dBc/Hz at 1 MHz, which with the 4.644 mW of the later run is a ring
figure of merit of -166.97 dB, 1.77 dB beyond the 7.33 kT/P bound. The decks
now hold run_n at its transient level, and the stage 1 pull-ups carry 14.7 %
of the 1/f² noise at commit ae4d972 (-97.28 dBc/Hz, figure of merit -166.19 dB
against a bound of -165.20 dB). The figure of merit is still beyond the bound
(section 3.9).

3.9 Ring figure of merit beyond the ring bound
----------------------------------------------

The jitter bench exited with 1 when the ring's figure of merit beat the bound
of 10 log10(7.33 kT / 1 mW), which left the jitter rows unmeasured. It now
prints the margin, ring_fom_margin_db, which a project row of its own checks
against 0 dB. The recorded attempts are given in the following table, each from
``signoff sim signoff/woltile.toml jitter --corner tt`` at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 8 12 50 15 15

   * - Attempt
     - Commit
     - Change or check
     - L(1 MHz)
     - Margin
   * - 1
     - ae4d972
     - run_n held in the frozen decks, 16 kicks a ring node
     - −97.28 dBc/Hz
     - −0.99 dB
   * - 2
     - 69a2b5e
     - injected noise check, noise per current of the kit's devices
     - −97.26 dBc/Hz
     - −0.96 dB
   * - 3
     - b191c48
     - frozen points beside every ring node crossing, vgate at its running
       level, injected noise of the ring and band device groups
     - −97.31 dBc/Hz
     - −1.01 dB

The second attempt looked for lost noise outside the kicks and frozen points.
A transient of the ring with a seeded white current into ring2 gave the h2
that the budget predicts for that current from the ring2 sensitivity within
0.06 dB, with a statistical error of 0.35 dB (woltile jitter estimate,
section 3.1), so the conventions of the
budget and the sensitivity hold end to end. The kit's devices give about the
long-channel white noise for their current in strong inversion and less where
they turn on, which is worth about 0.3 dB against the bound (woltile jitter
estimate, section 3.2). No lost noise was found, so the estimate and the
committed noise sizes stand, and the remaining 0.6 dB is not traced. The
margin row stays missed, and the test of the committed noise sizes against
the bound stays a listed miss.

A later review ran a ``.noise`` of one saturated device at full gate drive
and found γ of 1.5 to 2.1, so the kit is noisier than long-channel theory
where the ring's sensitivity peaks; the 0.3 dB credited to the kit above is
withdrawn, and the lost noise is larger than 0.96 dB (woltile jitter
estimate, section 3.3).

The third attempt weighted each device by the sensitivity of every held node
that it reaches, drain less source, and checked the weighting across
terminals and over the cycle with each group's own white noise. Each device
drove its held nodes with its own draw, three seeds of 180 periods a group,
and the measured h2 agreed with the budget within +0.47 dB for the ring
group and −0.05 dB for the band group. Frozen points beside every ring node
crossing, and a check with 64 even points (−0.09 dB), showed that the
sampling of the cycle loses nothing. In the frozen decks vgate sat 6 to
44 mV off its running level, and holding it there left the figure
unchanged. The noise into run_n, which the frozen decks short, is not
traced. No lost noise was found, so the margin row stays missed after three
recorded attempts with its best figure of −1.01 dB (woltile jitter estimate,
sections 3.4 and 3.5).

The second attempt cut the bench from 288.8 to 157.8 CPU seconds, and from
334.2 to 172.5 in a second pair, each pair in the same conditions (run folders
``old``, ``final``, ``old2`` and ``head`` under ``/work/runs/jitter2``),
with kicks every other cycle, 100 steps a cycle in the kicked ring and 16
frozen points, for +0.02 dB in L(1 MHz).

3.10 Tracking bench over its CPU budget
---------------------------------------

The tracking bench took 1229 to 1359 CPU s a corner in the CI run of 18ddfb1,
against about 600. The two noise words crossed into the deck through 32 DAC
bridge bits every cycle. Removing them was not enough, because the cost lies
in the code change itself. A cycle whose codes change makes ngspice restart
from a step of about 13 ps and double it up to the 625 ps limit, about 12
accepted steps a noisy cycle against about 6 in a quiet noiseless one, and
noise changes the fine word in every cycle. The noise now reaches the DCO as
a fine offset drawn in the logic, which removes the bridges and their
B-sources and cuts the CPU time of each step. With about 7.5 jobs on the 8
cores, the former and the new deck took 16.2 and 9.9 to 11.4 s of ngspice
user time for the same 6,000 noisy cycles, and the edge breakpoint of note
3.11 adds about 8 % more solutions. The bench at tt
(``signoff sim signoff/woltile.toml tracking --corner tt``, commit 54c7cb7,
load about 6.5) took 1863.8 CPU s, with 307.8 s in the transistor fits (54.3
for the bands, 238.1 for the TDC thresholds, 15.4 for the flag seed) and
2.64 and 2.77 ms a cycle in the white and flicker cases, and its timing pair
read 2.025. The budget is not met, because the fits alone take about half of
it and a noisy cycle costs more than a quiet one of about 1 ms. A run at tt
of commit e98252d read 2.391 for the timing pair, its 40,000-cycle run at
3.0 ms a cycle against 2.5 ms for the 20,000-cycle run and 2.4 ms for the
248,200 cycles of the white case, which points to the load of the machine.

3.11 TDC decisions ahead of the reference edge
----------------------------------------------

With the noise as a fine offset (commit e98252d), the white case at ss let
Tres fall to code 1, where lock was lost 78 times (1248 unlocked cycles in
the last 32 windows). Each loss held the resolution loop, so Tres stayed at
code 1, only 97 of the 124 windows ended in tracking, and the Tres error read
165.52 %
(``signoff sim signoff/woltile.toml tracking --corner ss``, run stopped
after that case). The cause lies in the deck. The reference edges set no
analog breakpoint, so the TDC flip-flops hold the comparators of the last
analog point ahead of the edge, on average 366 ps earlier in a noisy cycle.
The noise of a cycle now builds up over the cycle instead of stepping in
just after the edge, so the decisions missed part of it, and 93.6 % of
them equalled the decisions on dt at the edge in both cases at tt (98.0 % for
the former deck in a 20,000-cycle run from Tres code 4). A noise deck now puts
a breakpoint 4 ps ahead of each edge. The reference rises within 1 ps of its
whole period, and a breakpoint 1 ps ahead (commit e44826f) raced it. The
noiseless model bench has the same lag (90.5 % of its running decisions at
tt), which is left open.

3.12 Tres above its target at ff
--------------------------------

With the noise sizes of the corrected jitter estimate (σΔt 0.478 against
0.461 ps at ff) and the TDC deciding on the time error at the reference edge
(note 3.11), the tracking bench at ff settles 16.31 % (white) and 18.65 %
(flicker) above 1.5·σΔt, and the row tres_tracking, met at 14.40 % in the CI
run of 18ddfb1, is missed (clean-clone run of .ci/run on commit abd51c4; tt
12.48 % and ss 7.20 % stay met). The loop holds the flag, at 1.86 to 1.88
arbiter spacings from the centre at the codes in use at ff, near 2.97·σΔt,
which alone puts Tres about 7 % above 1.5·σΔt. The nominal error must first
be centred at every corner, through the flag place or the loop's own bias,
before the row can hold with margin. With the former noise sizes (σΔt
0.460 ps) and the same model, the white case at ff reads 12.56 % (``signoff
sim signoff/woltile.toml tracking --corner ff`` with WOLTILE_NOISE_SIZES set
to the noise sizes of commit 1d1e27e, at commit 02b613e), so the miss comes
with the larger noise of the corrected estimate rather than with the decisions
at the edge.

The flag had a base load matched to the one on fb_flag, so at code 0 its
cell added only the slope of the slower ref_hi edge, while the hi cell
carries five fins of base. Threshold searches at codes 0, 2, 3, 4, 6 and 8
with one, three and four fins on ref_flag_base (run folders under
/work/runs/flagprobe, netlists of the CI run of abd51c4) gave flag places at
code 3 of 1.94, 2.28 and 2.45 at tt, 1.77, 2.06 and 2.30 at ff, and 2.40 with
three fins at ss; each fin adds 0.10 to 0.12 ps at tt and ff and more at ss.
ref_flag_base now has two fins, one more than fb_flag_base. With it the
tracking bench reads 0.53 / 2.30 % (white / flicker) at tt, 6.56 / 9.76 %
at ss and 5.18 / 7.32 % at ff, the flag sitting 2.11, 2.25 and 1.97 Tres
from the centre at the codes in use (``signoff sim signoff/woltile.toml
tracking`` at each corner, commit a136acc). The ss error lies on the low
side, so the spread across corners is about -10 to +7 %.

3.13 Tres stuck at code 0 on a noisier ring
-------------------------------------------

The tracking bench injected only the budget's noise (−97.31 dBc/Hz at
1 MHz), whose ring figure of merit lies beyond the ring bound. With the
DCO's 1/f² noise at −91.5 dBc/Hz, the bound at the ring's power scaled by a
channel-noise factor near 2 for the kit's devices, the tracking bench at tt
completed 18 of its 52 windows and stopped (``signoff sim
signoff/woltile.toml tracking --corner tt`` at commit f36161b, before the
fix). The acquisition gear counted no flag at codes 22 and 10, and its last
step of 12 codes landed at code 0 near cycle 26,200. Tres stayed there to
the end of the run at cycle 100,000, the gears fell back to gear 0 with lock
held 140 times, and lock was lost for 954 cycles.

At code 0 (0.24 ps) nearly every code is outer, and the tracking gear's
largest correction, about 0.13 ps of phase a cycle, lies below the ring's
walk of 0.22 ps a cycle. Runs of 16 outer codes of one sign therefore set
off the fall-back to gear 0 every few hundred cycles. A resolution window
restarted and held for a whole window at every gear change, so no window
completed to raise Tres, and the limit cycle of gear 0 kept the gears
falling.

A window now counts 2000 cycles of gear 3 and pauses while the gears are
lower, and only the first window after a start is held. In gear 3 a run of
10 outer codes of one sign steps the loop back to gear 2, and only a run
that goes on for 9 more codes there sends it on to gear 0. Gears 1 and 2
keep the run of 16. The rules were chosen on a per-cycle ring that
integrates the sigma-delta's edges and walks 0.22 or 0.33 ps a cycle (the
model of ``make ring-noise``), with each rule in a copy of the logic, and
on the logic bench, whose cases (v) start tracking at code 0 on its own
model with a walk of 0.33 and 0.5 ps a cycle. They are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Result
   * - windows paused, fall-back from gear 3 to gear 0 after 16 codes
     - Tres climbs from code 0, but at 0.22 ps a cycle the gears still fall
       to gear 0 up to 6 times in 2000 cycles, and σΔt of those cycles
       rises from about 0.7 to 1.5 to 3.4 ps
   * - gear 3 to gear 2 after 16 codes, on to gear 0 after 16 more
     - no fall from noise, but the logic bench's −11 % ring ramp reads 6
       false-lock cycles
   * - 16, then 8 more
     - 13 false-lock cycles over the logic bench, 11 of them after the
       ±1 % frequency steps
   * - 16, then 4 more
     - falls to gear 0 from noise at 0.33 ps a cycle
   * - 12, then 8 more
     - no fall from noise at 0.22 and 0.33 ps a cycle, but one fall to
       gear 0 at 0.5 ps in the logic bench's full run, which failed the
       row logic_bench in the clean-clone run of ``.ci/run`` on commit
       4fa5190 pinned to two cores (every other row met and every fault
       caught), and a fall in 5 of 6 seeds of the walk in runs of group (v)
       alone
   * - 12, then 10 more
     - no fall at 0.5 ps, but one false-lock cycle over the logic bench
   * - 11, then 10 more
     - the logic bench passes, a fall at 0.5 ps in 1 of 8 seeds of group
       (v) alone
   * - 12, then 9 more
     - the logic bench passes, a fall at 0.5 ps in 2 of 8 seeds of group
       (v) alone, but 2 false-lock cycles in the model bench's −11 % ring
       ramp at ss (``signoff sim``, commit aeb67c3), because a true
       frequency step now waits 21 cycles before gear 0
   * - 8, then 9 more
     - the logic bench and the model bench at ss pass, a fall at 0.5 ps in
       1 of 8 seeds, but 134 steps back to gear 2 in the last 64,000
       cycles at 0.22 ps
   * - 10, then 9 more (kept)
     - the logic bench and the model bench at ss pass, no fall from noise
       at 0.22 and 0.33 ps a cycle (63 and 128 steps back to gear 2 in the
       last 64,000 cycles), a fall at 0.5 ps in 1 of 8 seeds of group (v)
       alone; a true frequency step waits 19 cycles before gear 0, against
       16 before the fix

With the fix the noisy case lands at code 0 as before and climbs back in
three windows, and at tt, ss and ff reads a Tres error of 1.19, 7.66 and
2.92 % with no unlocked cycle and no fall to gear 0, while tracking steps
back to gear 2 74, 95 and 63 times in 104,000 cycles (``signoff sim
signoff/woltile.toml tracking`` at each corner, commit 3561f5d). On the
logic before the fix the logic bench's cases (v) left Tres at code 0 to 2
and the gears fell to gear 0 9 to 15 and 26 to 40 times in 12,000 cycles
over six seeds of the walk. The walk of 0.5 ps (−84.4 dBc/Hz) lies beyond
the −88 dBc/Hz noise target of the plan, and a fall to gear 0 there is
still possible (1 of 8 seeds).

The rule costs the ride-through of a true frequency step. A 1 % step in
tracking at N = 15 rode through with no unlocked cycle at tt and ff on the
rule of 16 codes (model bench, commit 3fff458); it now waits 19 cycles
before gear 0, the phase slips first, and the step loses lock for 158, 172
and 150 cycles at tt, ss and ff and is back within 25 ps 435, 450 and
420 ns after it (model bench of the clean-clone run of .ci/run on commit
7518b52).

3.14 TDC centre threshold from unequal port edges
-------------------------------------------------

The tdc and tdc_mismatch benches drove both TDC ports from identical 2- and
1-fin inverters with nothing else on the ports, where the centre threshold
read +0.19 to +0.27 ps and the worst centre offset over the 32 seeds 1.69,
2.26 and 1.31 ps at tt, ss and ff. At the top level ref comes from the
reference driver with a 20 to 80 % rise of about 4 ps, and fb came from the
divider's NAND and 2-fin inverter, which also drive the logic's clk_fb
input, with a rise of 16 ps at tt and 25 ps at ss. The delay of the TDC's
input inverters after the mid-supply crossing grows with the input's rise
time, by about a quarter of it, so the transistor loop put the centre at
−3.11, −4.65 and −2.29 ps. With the ports driven as at the top level the
nominal centre read −2.92 and −4.87 ps and the worst centre offset 4.37 and
7.05 ps at tt and ss (``signoff sim``, commit fdc8f2d), against the 2.5 ps
of centre_offset.

The divider's output stage is now a 1-fin NAND and a taper of 2, 4 and 8
fins, which brings fb to the TDC in 4.78, 6.97 and 3.25 ps against 3.99,
5.28 and 3.61 ps for ref at tt, ss and ff. The centre reads +0.25, −0.07
and +0.44 ps and the worst centre offset 1.24, 1.41 and 1.23 ps, less than
with the old bench inverters, because faster edges turn the arbiters'
threshold offsets into less time (``signoff sim`` at commit a6d8bca); the
transistor loop's own centre lies at −0.10, −0.57 and −0.19 ps (loop bench,
``signoff sim`` at commit 7518b52). Stages that
ended in 6, 12 and 16 fins, or an 8-fin inverter after the old NAND, left
the centre 0.4 to 0.9 ps off at one corner or more, and a 2/3-fin NAND into
a 16-fin inverter, as good on the centre, puts 5 fins on q1_2.

4. Routed logic
===============

4.1 Half-period paths from the TDC capture
------------------------------------------

The first run of the flow missed setup by 487 ps at the slow corner, on 142
endpoints of the loop filter and the lock detector. The TDC decisions are
captured on the falling edge of clk_ref, so the code reaches the filter and
lock registers half a period later, and the proportional and integral
subtraction, the saturation and the 24-bit sum of the 16-cycle mean all lay
in that half period. Both blocks now work out their results for each of the
four codes from the registered state in the full period, and the code only
selects among them. The logic bench log is the same line for line.

4.2 Sigma-delta accumulator on regular cells
--------------------------------------------

On the regular-threshold cells the 10-bit accumulator of the sigma-delta
missed the 640 ps period of clk_sd by 26 ps before placement and by 111 to
122 ps after clock tree synthesis, at the slow Liberty corner (0.63 V,
100 °C) with the 5 % derate. Synthesis maps its prefix adder into a carry
chain. The logic now uses the LVT cells, and the routed block meets setup
with 52.6 ps at the slow corner.

4.3 Router time
---------------

The detailed router takes most of the flow's time. Its first two passes
rip up and route again every window of the die, and each costs 15 to 24 CPU
minutes on this block (10,785 nets, about 0.1 CPU s per net and pass),
whatever the fault count. Later passes visit only the windows with faults.
Pass 0 leaves about 1,400 faults, most of them on M2 beside cell pins
(end-of-line keep-out, recheck and short), so pass 1 is always needed.

Before any change (`tclsh flow/flow.tcl /work/runs/flow/base` at commit
1d1e27e, 4 threads, stopped by hand in pass 1), the router took 1444 CPU s
up to the end of pass 0, 258 of them on a pin access that global routing
had already done. Two trials on the clock-tree database of that run (pass 0
only, 4 threads) gave 1,799 faults in 962 CPU s with routing capped at M5,
and 1,475 faults in 1098 CPU s with M2 and M3 cut to 30 % and 50 % of their
global-route capacity.

The first change (commit b5c41f8) capped routing at M5, cut the global-route
capacity of M2 and M3 to 30 % and 50 %, kept the pin access of global
routing for the detailed router, skipped the timing repair after global
routing so that no cell changes in between, and dropped timing-driven
placement and the stage reports. Its run (`tclsh flow/flow.tcl
/work/runs/flow/r1`, 4 threads, at a load of about 8 on 8 cores) routed
clean in four passes, with 1,397, 123, 55 and 0 faults after each. The
router took 2533 CPU s, and global routing 383 CPU s, of which 341 s were
pin access. Hold slack fell to 7.8 ps and the routed wire grew from 36.7
to 41.2 mm.

Two causes were then measured on the same block.

* Pin access. Global routing solves the pin access of abutting cells
  together, in groups, and these groups took 310 of its 345 CPU s. With one
  free site beside every placed cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT
  = 1) pin access took 34 to 44 CPU s. Pass 0 then left 1,358 faults and
  pass 1 left 100, so the router still makes both of its full passes.
* Threads. Pass 0 alone was routed from a global-route database with
  `detailed_route -no_pin_access -droute_end_iter 0` in `openroad -threads
  1` (run folders /work/runs/flow2/exp/t1 and pad_t1), and compared with
  the same pass inside flow runs on the same database. Every run of a
  database left the same faults, but its CPU time moved with the load of
  the machine more than with the threads.

The following table gives the CPU time of pass 0 in each run.

=====================  =========  ==========  ==========  ========================
Database               Threads    CPU s       Wall s      Run folder
=====================  =========  ==========  ==========  ========================
Unpadded (r1)          1          908         992         exp/t1
Unpadded (r1)          4          1053        313         fault
Padded                 1          1164        1224        exp/pad_t1
Padded                 3          893         332         pad
Padded                 3          1187        444         pad3b
Padded                 4          1005        267         pad4
=====================  =========  ==========  ==========  ========================

The run folders are under /work/runs/flow2. The two runs at 3 threads differ
by a third, so no thread count is cheaper beyond that spread, and the flow
stays at 4 threads, which has the shortest wall time. The padded flow was run
three times, as given in the next table. All three met timing with 41.9 ps
of setup slack and 3.6 ps of hold slack (7.8 ps in run r1 without the
padding) and left no route violation.

======================  ========  ==========================================  ========  ===========
Run folder              Threads   Command and commit                          cpu_s     Wall
======================  ========  ==========================================  ========  ===========
/work/runs/flow2/pad    3         WOLTILE_FLOW_CORES=3, 3739d07 with padding  2739      20 min 37 s
/work/runs/flow2/pad4   4         default, 1470302                            3098      17 min 42 s
/work/runs/flow2/pad3b  3         default of 7b9f336                          3527      25 min 39 s
======================  ========  ==========================================  ========  ===========

Every run used `tclsh flow/flow.tcl RUN_FOLDER`. The flow now pads every
cell by one site and runs at 4 threads, and its flow files are those of
commit 1470302. Its run (pad4) is given below, at a load of about 5 on 8
cores.

=======================  ==========================================
Figure                   Value
=======================  ==========================================
Setup slack              41.9 ps (slow corner)
Hold slack               3.6 ps (fast corner)
Route violations         0
Global route CPU         72 s, pin access 38 s
Detailed route CPU       2613 s, four passes
Flow cpu_s               3098
Wall time                17 min 42 s
=======================  ==========================================

Against run r1 the padding saves about 300 CPU s of pin access, while the
router's own time is unchanged within the spread of the machine's load.

The third attempt takes cells and nets out of the block itself, since the
router's time goes with them. Cells and nets were first counted in flows
stopped after synthesis, after floorplan, where the tie cells are added,
and after clock tree synthesis, where the hold buffers are added. The
counts leave out tap and end cells. The following table gives them, with
the run folders under /work/runs/flowB.

==============================  =========  ===========  ===========  ===========  =======  ===============
Logic and flow                  Commit     Synthesis    Floorplan    CTS          Hold     Run folder
                                           cells        cells/nets   cells/nets   buffers
==============================  =========  ===========  ===========  ===========  =======  ===============
Before the attempt              a136acc    8317         9431/10060   10207/10783  468      fp_base, pad4
ABC_AREA = 1                    a136acc    8560         9674/10303   not run      not run  fp_base_area
Resets removed, history ring    e8484ab    8555         9101/9734    9685/10258   276      fp_new1
Resets removed, shift history   1e4c9e0    8210         8752/9404    9352/9945    287      r1
Buffers removed, ports bare     a515f5a    8210         8168/8820    8939/9532    295      r2
==============================  =========  ===========  ===========  ===========  =======  ===============

The CTS counts before the attempt come from run pad4 of the second attempt
(/work/runs/flow2/pad4), whose synthesis and floorplan are the same as
fp_base. The stopped flows ran the flow's own make command with 2 threads.

* Synthesis options. ABC_AREA = 1 gave 243 cells more after synthesis and
  was dropped. The stock flow hands ABC the first -period value of the SDC
  as its clock period, which here is the Tcl variable of the reference
  period, so ABC ran with no delay target. Setting ABC_CLOCK_PERIOD_IN_PS
  to 640 or 2500 on the logic of e8484ab gave the same counts as fp_new1
  (fp_new_d640 and fp_new_d2500), and it stays unset.
* Resets. 572 flops lost their asynchronous reset, because each is
  written before it is read. These are the 16 words of the fine history in
  the loop filter (320), the band, integrator and trim of the eight code
  table entries (232), and the two fraction holding registers of the
  sigma-delta (20). They map to DFFHQx4 with no tie cell, and 543 tie
  cells remain. A code table entry whose valid bit is clear now reads zero
  in TABLE_ENTRY, because its stored codes are unknown until written and
  the reset test fails on any unknown output. The log of the logic bench
  (make test-rtl) at e8484ab and at 1e4c9e0 is the same line for line as
  at a136acc, with 0 unknown output bits after reset. The gear sweep at
  shift 6 (gear_sweep_tb with +track_shift=6, 128 cases, 0 misses) gave
  the same log at 1e4c9e0 as at a136acc.
* History. In run pad4, 230 of the 468 hold buffers sat on the outputs of
  the history shift register. A ring with a pointer to its oldest word
  (e8484ab) removed those paths, but once the history flops had lost their
  reset the shift register needed about as few hold buffers (287 against
  276), and the ring's read multiplexer cost about 330 cells. The shift
  register was kept (1e4c9e0).
* Buffers. REMOVE_ABC_BUFFERS = 1 removes the 584 buffers of synthesis at
  floorplan, and placement repair put back 329 of them on 48 nets of high
  fanout. DONT_BUFFER_PORTS = 1 leaves out the 148 port buffers, so the
  port flops drive the pins directly. The timing repair after clock tree
  synthesis found no setup violation, but the routed block of run r2
  missed the slew limit (note 4.5), and both settings were taken back.

The whole flow was then run through the sign-off tool (`signoff sim
signoff/woltile.toml flow --out /work/runs/flowB/RUN`, 4 threads). The
following table gives each run. The router CPU is the detailed-route
total of the route log, and the load is the machine's load average on 8
cores during the run.

=======================  ==============  ==============  ==============
Figure                   r1              r2              r3
=======================  ==============  ==============  ==============
Commit                   1e4c9e0         a515f5a         c1a24c5
Routing layers           M2 to M5        M2 to M5        M2 to M4
Nets routed              9943            9530            9530
Faults after passes      1498, 165,      1376, 91,       1555, 162,
                         50, 0           39, 0           74, ... 29
Pass 0 and 1 CPU         777 s, 801 s    619 s, 815 s    583 s, 721 s
Detailed route CPU       1809 s          1624 s          2797 s, stopped
Global route CPU         70 s            55 s            47 s
Flow cpu_s               2346.4          1981.3          stopped
Setup slack (slow)       60.0 ps         55.3 ps         not reached
Hold slack (fast)        5.3 ps          7.4 ps          not reached
Route violations         0               0               29 at the stop
Wall time                19 min 6 s      11 min 58 s     18 min 18 s
Load                     10 to 12        2 to 5          7 to 11
=======================  ==============  ==============  ==============

Run r3 capped routing at M4, with the clocks on M3 and M4, because global
routing on those layers left no overflow in a flow stopped there (fp_m4).
Pass 0 cost less, but faults on M4 itself (end-of-line keep-out, shorts and
spacing) had no layer above to escape to, and the router stopped clearing
them near 30. It was stopped by hand in its eleventh pass, when the router
process had used 2797 CPU s, and the cap was taken back (commit 2159e61).

The flow files are now those of 1e4c9e0 again (commit ff0ddbd), and run r1
is the flow bench's figure, at 2346.4 CPU s against 3098 for run pad4 of
the second attempt. Run r2 was cheaper at 1981.3 CPU s but is not kept. The
routed nets fell by 8 % in run r1 and 12 % in run r2, from 10,781 to 9,943
and 9,530, and the router's CPU by 31 % and 38 %, from 2613 to 1809 and
1624 s. Both cuts of router time exceed the cuts of nets. Run pad4 ran at a
load of about 5, between the loads of runs r1 and r2, so the load does not
explain it, and the cause is not traced. The target of 600 CPU s is still
far off. In run r1 the stages other than the detailed router took about
540 CPU s (with 137 s of global placement at the high load), and the
router's two full passes 1578 CPU s, 0.078 and 0.081 CPU s a net. The lock detector and the sequencer were left
unchanged, so their registers keep their resets, among them the 48 flops
of the lock detector's history.

4.4 A layout fault that stopped the flow
----------------------------------------

The first layout fault drew the die too small for the cells. Global
placement stopped on 193 % utilization, so the flow bench printed no figure,
and sign-off takes a bench that stops as no catch. The fault now stops the
detailed router after its first pass, and the routed block keeps the faults
that the later passes would clear. The router ends once its pass number
exceeds the limit given by `-droute_end_iter`, so a limit of 0 runs pass 0
alone. A limit of 1, used before, ran two full passes.

The fault was run on a copy of commit 3739d07 with the patch applied
(`tclsh flow/flow.tcl /work/runs/flow2/fault`, 4 threads). The flow ran to
its end and the bench printed 1,397 route violations, with a cpu_s of 1803
in 12 min 9 s of wall time. It was not run again after the cell padding of
note 4.3, under which pass 0 leaves 1,358 faults.

4.5 Slew limit missed with the synthesis buffers removed
--------------------------------------------------------

With REMOVE_ABC_BUFFERS = 1 and DONT_BUFFER_PORTS = 1 (run r2 of note 4.3,
/work/runs/flowB/r2 at commit a515f5a), the routed block met setup, hold
and routing, but one net of 56 loads (_06432_) missed the 320 ps slew limit
of the slow corner on 14 pins, by up to 9.7 ps (329.7 ps). After clock
tree synthesis, on placement parasitics, the same pin read 316.5 ps, so
placement repair left it alone, and no repair runs after global routing
because the pin access of global routing is kept for the detailed router.
Synthesis had buffered that net. The buffers of synthesis and of the ports
are kept again (commit ff0ddbd), and the routed block of run r1 at those
flow files has no slew or capacitance violation at either corner, as run
pad4 before it. The counts came from report_check_types on the final
database of each run. A slew margin for placement repair (SLEW_MARGIN)
could let the buffers go, but it has not been run.

4.6 End-of-line faults between adjacent input pins
--------------------------------------------------

Pass 0 of the detailed router left 2,418 faults on the logic of ff134db,
1,044 of them M2 end-of-line keep-out markers at about 350 sites spread
evenly over the die, not at the ports, the fine bus or the clk_sd domain.
Nearly every site lies between two input pins of one cell. AO221x1,
AO32x1, OA211x2 and AO21x1 carry 94 nm M1 input pins on adjacent 54 nm
columns, which cross only three M2 tracks, and two vias landed on one
track end 26 nm apart, inside the 31 nm keep-out. Pin access computed again
by the router gave the same faults, and 50 % utilization gave 2,519. With
AO221x1/x2, AO222x2, AO32x1/x2, OA222x2 and OA33x2 left out (commit
baf246d), synthesis gives 12,701 cells against 12,727, and the passes leave
1,879, 139, 31, 1, 1 and 0 faults against 2,418, 163, 124, 8 and 0. The
router took 2254 CPU s and the flow 2658.5 (signoff sim
signoff/woltile.toml flow at e33e3c8, at a load of 4 to 8). The router
still makes two full passes, so the flow stays far from its 600 CPU s. The
remaining sites lie on AO21x1 (61 sites on 1,591 instances) and OA211x2
(43 on 602), which are not left out.
