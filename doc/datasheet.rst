.. ==============================================================================
.. datasheet.rst  woltile per-tile clock generator datasheet
.. ==============================================================================

==================
woltile datasheet
==================

1. Design
=========

woltile generates the clock of one tile in a many-tile accelerator with
per-tile voltage and frequency scaling. It is a bang-bang digital PLL that
multiplies a 400 MHz reference by an integer N of 8 to 15, giving 3.2 to
6.0 GHz. The phase detector is a 2-bit mid-rise TDC. A background resolution
loop counts the samples that pass a flag threshold at 2·Tres and sets the TDC
resolution Tres near 1.5·σΔt, so the linear range of the TDC follows the
spread of the time error. The analog blocks are hand-written SPICE on the
ASAP7 predictive FinFET PDK. The logic (woltile_ctrl) is SystemVerilog and
runs on the reference clock, with two small fast domains.

The blocks are connected as shown below.

::

   +------------------------------- woltile_ctrl (SystemVerilog) -------------------------------+
   | sequencer  code_table  band_counter (clk_fb)  registers                                    |
   | loop_filter (PI, staged gears)  lock_detect  resolution_loop  sigma_delta (clk_sd)         |
   +----^ tdc_lo/mid/hi/flag ----^ clk_ref, clk_fb, clk_sd --- v band, fine, dither, ratio, tres -+
        |                        |                            |
 ref -->+----- tdc ------------<-+-- clk_fb -- divider <------+------- dco ---------------------+
        | 4 arbiters, delay cells|             3 x TSPC 2/3   |  3-stage ring, 64 bands,        |
        +------------------------+             + fixed /4 ----+  63 fine loads + dither         |
                                               (clk_sd)          -> clock_buffer -> clk_out      |
                                                                 bias -> ring header

The DCO is a three-stage inverter ring with 64 binary coarse bands, 63 unary
fine loads and one dither load driven by a first-order sigma-delta modulator
on clk_sd. The ring is armed by the logic and fired by a reference edge, and
it stops only while its output is low. The TDC has sense-amplifier arbiters
at −Tres, 0 and +Tres, which give the code (−3, −1, +1, +3), and a fourth at
+2·Tres for the flag. Tres is the difference of two switched-load delay cells
under a 7-bit code. The divider is a chain of three TSPC 2/3 cells with
N = 8 + 4·ratio2 + 2·ratio1 + ratio0, followed by a fixed ÷4 for clk_sd. The
output buffer drives a 100 fF tile clock load.

The operating conditions are given in the following table.

=====================  ======================
condition              value
=====================  ======================
supply                 0.665 to 0.735 V
temperature            0 to 105 °C
reference              400 MHz
ratio N                8 to 15
output                 3.2 to 6.0 GHz
output load            100 fF
=====================  ======================

The sign-off corners are given in the following table. Resistors and
capacitors are ideal and scale by res_scale and cap_scale. Every local net
and every net between blocks carries wire_cap, and mismatch is a threshold
offset of vt_sigma_fin for a one-fin device, scaled by 1/√nfin.

======  =========  =======  ===========  =========  ========  ============
corner  process    supply   temperature  res_scale  wire_cap  vt_sigma_fin
======  =========  =======  ===========  =========  ========  ============
tt      tt         0.700 V  25 °C        1.0        0.15 fF   30 mV
ss      ss         0.665 V  105 °C       1.2        0.15 fF   30 mV
ff      ff         0.735 V  0 °C         0.8        0.15 fF   30 mV
======  =========  =======  ===========  =========  ========  ============

cap_scale equals res_scale at each corner. Nothing is drawn on the PDK, so
every transistor figure comes from the schematic with estimated wire loads
and none from an extracted layout.

2. Ports
========

2.1 Analog top level
--------------------

The top netlist ``woltile`` (circuits/woltile.sp) connects the bias, DCO,
divider, TDC and output buffer. Its ports are listed in the following table.
Control inputs are driven by woltile_ctrl and change on the rising edge of
clk_ref unless another domain is named.

==========================  =========  =====  ============  ===================================================
port                        direction  width  clock domain  description
==========================  =========  =====  ============  ===================================================
vdd, vss                    supply     1      none          0.7 V ±5 %
ref                         in         1      ref           400 MHz reference, 50 % duty, with the edges
                                                            given below the table
clk_out                     out        1      ring          3.2 to 6.0 GHz tile clock
band0 to band5              in         6      clk_ref       coarse band, changed only while the ring is stopped
fine0 to fine62             in         63     clk_ref       fine loads, thermometer code
dither                      in         1      clk_sd        sigma-delta load
ratio0 to ratio2            in         3      clk_ref       divider ratio, N − 8
tres0 to tres6              in         7      clk_ref       Tres code
dco_arm                     in         1      clk_ref       high arms the ring, which fires on the next rising
                                                            ref, and low stops it while its output is low
start_trim0 to start_trim2  in         3      clk_ref       start delay trim
tdc_lo                      out        1      ref           fb later than −Tres
tdc_mid                     out        1      ref           fb later than 0
tdc_hi                      out        1      ref           fb later than +Tres
tdc_flag                    out        1      ref           fb later than +2·Tres
clk_ref                     out        1      ref           buffered reference for the logic
clk_fb                      out        1      ring ÷ N      divided ring clock
clk_sd                      out        1      ring ÷ 4      sigma-delta clock
==========================  =========  =====  ============  ===================================================

ref drives the DCO's start flop and the TDC. The TDC's centre threshold
(section 6.1) holds for the reference edge of a source through 500 Ω and two
LVT inverters of 4 and 8 fins on a 0.7 V ±5 % supply, as the loop, tdc and
tdc_mismatch benches drive it: a 20 to 80 % rise of 3.99, 5.28 and 3.61 ps
at the pin at tt, ss and ff (tdc bench, ``signoff sim`` at each corner at
commit a6d8bca). The divider's output stage is sized to bring clk_fb to the
TDC with about that edge (4.78, 6.97 and 3.25 ps). A slower reference edge
delays the TDC's ref path in the same way as a slower fb edge delays its fb
path (section 6.1), and so moves the centre threshold later.

The TDC outputs settle after the later of ref and fb and hold until the next
rising ref. The logic captures them on the falling edge of clk_ref.

2.2 Logic
---------

The ports of woltile_ctrl (rtl/woltile_ctrl.sv) are listed in the following
table. rst_n is asserted asynchronously and released through a synchronizer
in each clock domain.

==============  =========  =====  ===============  =====================================================
port            direction  width  clock domain     description
==============  =========  =====  ===============  =====================================================
clk_ref         in         1      clk_ref          400 MHz logic clock from the TDC
clk_fb          in         1      clk_fb           band counter clock
clk_sd          in         1      clk_sd           sigma-delta clock
rst_n           in         1      asynchronous     reset, active low
tdc_lo          in         1      clk_ref (fall)   decision at −Tres, captured on the falling edge
tdc_mid         in         1      clk_ref (fall)   decision at 0
tdc_hi          in         1      clk_ref (fall)   decision at +Tres
tdc_flag        in         1      clk_ref (fall)   flag decision at +2·Tres
reg_address     in         4      clk_ref          register address
reg_write_data  in         16     clk_ref          register write data
reg_write       in         1      clk_ref          write strobe, taken on the rising edge
reg_read_data   out        16     combinational    register read data, follows reg_address
band            out        6      clk_ref          coarse band
fine            out        63     clk_ref          fine loads, thermometer code
dither          out        1      clk_sd           sigma-delta output
ratio           out        3      clk_ref          divider ratio, N − 8
tres            out        7      clk_ref          Tres code
dco_arm         out        1      clk_ref          ring arm
start_trim      out        3      clk_ref          start delay trim
locked          out        1      clk_ref          lock held at the N in RATIO (section 4.4)
gear            out        2      clk_ref          loop filter gear
code            out        3      clk_ref (fall)   signed TDC code (−3, −1, +1, +3)
fine_word       out        20     clk_ref          fine code, 6 integer and 14 fraction bits
cal_busy        out        1      clk_ref          band search or calibration running
cal_fail        out        1      clk_ref          an entry of the last calibration failed
==============  =========  =====  ===============  =====================================================

3. Registers
============

woltile_ctrl holds sixteen 16-bit registers on clk_ref (rtl/registers.sv). A
write is taken on the rising edge of clk_ref while reg_write is high. The
registers are listed in the following table.

=======  ===============  ======  ======  =====================================================  =====
address  name             access  bits    field                                                  reset
=======  ===============  ======  ======  =====================================================  =====
0x0      CONTROL          rw      0       enable                                                 0
\                                 1       loss_enable                                            1
\                                 2       standby                                                0
\                                 3       calibrate, a 1 starts a cold start (reads 0)           0
\                                 4       a 1 clears STATUS.write_error (reads 0)                0
0x1      RATIO            rw      2:0     target N − 8                                           7
0x2      BAND_PRESET      rw      5:0     band used where RATIO has no valid entry               32
0x3      INTEGER_PRESET   rw      5:0     integrator integer part, likewise                      32
0x4      FRACTION_PRESET  rw      13:0    integrator fraction, likewise                          0
0x5      TRACK_SHIFT      rw      3:0     tracking shift k, limited to 8                         6
0x6      START_TRIM       rw      2:0     start trim without a valid entry and during            0
                                          an acquisition
0x7      TRES_INITIAL     rw      6:0     Tres code at a start before the first completed        127
                                          calibration
0x8      LOCK_THRESHOLD   rw      7:0     largest code sum over 16 cycles at lock                16
0x9      LOSS_THRESHOLD   rw      9:0     code sum over 256 cycles beyond which lock is lost     760
0xA      STATUS           ro      0       locked                                                 0
\                                 2:1     gear                                                   0
\                                 3       dco_arm                                                0
\                                 6:4     flag count of the last resolution window               0
\                                 7       cal_busy                                               0
\                                 8       cal_done                                               0
\                                 9       cal_fail                                               0
\                                 10      write_error                                            0
0xB      FINE             ro      15:0    fine_word[19:4], 6.10 fine loads                       0
0xC      TRES             ro      6:0     Tres code                                              127
\                                 7       Tres half code                                         0
0xD      TABLE_INDEX      rw      2:0     code table entry (N − 8) shown in TABLE_ENTRY          0
0xE      TABLE_ENTRY      ro      15      valid                                                  0
\                                 14:12   start trim                                             0
\                                 11:6    band                                                   0
\                                 5:0     integrator integer part                                0
0xF      BAND_COUNT       ro      9:0     feedback edges in the last band counter window         0
=======  ===============  ======  ======  =====================================================  =====

The fields of TABLE_ENTRY read 0 while the entry's valid bit is clear,
because the stored codes have no reset. A write is illegal when it goes to a
read-only register, when it sets calibrate while a calibration runs, while the loop is disabled or together
with standby, and when it goes to RATIO while a calibration runs. An illegal
write changes nothing and sets STATUS.write_error, which stays set until
CONTROL is written with bit 4 set or the block is reset.

4. Operating sequences
======================

4.1 Loop filter gears
---------------------

The loop filter is a proportional-integral filter with a 6.14 integrator.
The top 10 fraction bits go to the sigma-delta modulator on the edge that
sets the integer, and reach the dither load three to four clk_sd periods
later. The loop filter runs in the four
gears of the following table, with gains in fine loads a code unit.

====  ==============================  ===============================  ==================
gear  proportional β                  integral α                       length
====  ==============================  ===============================  ==================
0     1 (2 during the approach)       2\ :sup:`−4` (none during the    until lock
                                      approach)
1     1                               2\ :sup:`−6`                     48 cycles
2     2\ :sup:`−3`                    2\ :sup:`−9`                     96 cycles
3     2\ :sup:`−k`                    2\ :sup:`−(k+6)`                 until loss of lock
====  ==============================  ===============================  ==================

The approach lasts from a start until the code first changes sign, for at
most 8 cycles. A run of 16 outer codes (±3) of one sign in gear 1 or 2
returns the loop to gear 0 with lock held, because the later gears cannot
follow a frequency step of 1 % before the phase slips. In gear 3 a run of 10
such codes steps the loop back to gear 2 for its 96 cycles, and only a run
that goes on for 9 more codes there returns it to gear 0. The phase noise of
a ring near the ring bound makes runs of about ten outer codes in gear 3,
which gear 2 ends within a few cycles, while a frequency step beyond the
reach of gear 2 runs on. The loop stays in gear 0 until the code changes
sign, then climbs the gears again. The step out of gear 0, and every return
to it, loads the integrator with the mean fine word of the last 16 cycles.
The other steps keep the integrator. Lock is declared when the code has changed sign at
least twice in 16 cycles, their code sum lies within LOCK_THRESHOLD, and
every one of those cycles held exactly one feedback edge. The logic counts
the fb edges of each reference cycle on the falling clk_ref edge, half a
period away from the fb edges of a settled loop, so the verdict comes two
cycles after the code window. The resolution loop runs only in gear 3. It counts flags in a 3-bit saturating
counter over windows of 2000 reference cycles in gear 3, adds the count less
3 to a Tres accumulator with one fraction bit, and holds for the first
window after a start. A window pauses while the gears are lower and carries
on when gear 3 returns, so a loop whose gears step back often still moves
Tres, and a Tres that saturates the TDC rises by 2 codes a window. From
reset, and from any start at code 127 that does not keep
the code, an acquisition gear multiplies a shortfall below 3 flags by 2, 4
and then 8 in successive windows (1.5 codes a window grows to 12). The first
window with more than 3 flags ends it with the normal step, so the loop
lands at most 12 codes below the first code that flags and climbs back at up
to 2 codes a window. A start at any other code runs the normal loop alone.

4.2 Cold start and band search
------------------------------

Setting CONTROL.calibrate with the loop enabled runs a band search and an
acquisition for each N from 8 to 15. The search runs the ring at ratio 15
with the fine code at 32.0 and counts feedback edges over windows of 256
reference cycles against a target of 256 × N / 15. The band is stepped
upward, from band 0 for N = 8 and from the previous N's band after that, and
the ring is stopped for each band change. The first band whose count reaches
the target ends the search, so the ring never runs more than one band above
the highest target. Of that band and the one below, the band whose count is
nearer the target is taken. The loop then locks at that N from an
integrator of 32.0 and the START_TRIM register. When it reaches gear 3, its
band and integrator are stored as the entry of that N. Three restarts from
the stored codes then set the start trim bit by bit from the top, keeping a
bit where the first code still reads early. The entry therefore holds the
largest trim with a negative first time error. When N = 15 is stored,
cal_busy falls, cal_done rises and the loop starts at the N in RATIO.

Every later start loads band, integrator and start trim from the entry of
the N in RATIO where that entry is valid, and from the preset registers
where it is not. After a completed calibration a start keeps the Tres code
rather than loading TRES_INITIAL. dco_arm rises after a rising clk_ref edge
and the ring fires on the next one.

4.3 Standby and relock
----------------------

Setting CONTROL.standby stops the ring low and drops lock. The code table
and the Tres code are kept. Before the ring stops, the table follows the
drift of the active N (below). Clearing standby starts the loop again from
the entry of the N in RATIO. A standby set during a calibration or a band
search takes effect when it ends. A band restart that was decided but not yet
started is dropped at standby and when the loop is disabled, so that the next
start always comes from the entry of the N in RATIO.

The sequencer keeps the codes that the active N started from after its entry
was last shifted, and the drift of the codes last held in lock from them, in
sixteenths of a fine load. A fine load is about the same fraction of
frequency at every N, and a band counts as about 180 / N loads of the active
N. Band restarts and band searches of the active N replace its entry but not
its start codes, so the drift survives them. The held codes and the drift
follow the codes last held in lock, and also the codes of each band restart
and of each search result of the active N, because lock may not return
before the next standby. A standby taken on the edge where the frequency aid
has a band restart ready holds that restart's codes. At standby and at a DVFS
step the entry of the active N takes the held codes, the drift is
added to every other valid entry, and each entry is brought back inside 16
to 48 fine loads one band a cycle with its own band step, the entry of the
new N first. A write of new codes to an entry voids its shift.

4.4 DVFS step
-------------

A write to RATIO that changes N is taken once the loop at the old N has held
lock for 16 cycles after the write, with a code sum over those 16 cycles
within LOCK_THRESHOLD and one feedback edge in every cycle. Sign changes are
not asked for, because a loop still settling after a relock can hold one
inner code for many cycles. The code table is then shifted by the drift
(section 4.3) with the ring still running at the old N, which takes about
four cycles. dco_arm then falls, rises one cycle later with the band,
integrator, start trim and ratio of the new N, and the ring fires on the
following edge. The output is therefore held low for two reference periods
less the stop delay of the ring. The gears restart from gear 0.

The wait keeps the table from being shifted by a drift that no longer holds.
A supply step just before the write moves the ring past its fine range, and
the drift of the last lock would then fire the new N as far off as the step,
above 1.02 times its frequency for a 4.5 % step toward N = 15. Such a step
shows up within the 16 cycles as a run of outer codes or a slip, and the
ratio step then waits until the band restarts have brought the old N back to
lock. A DVFS step in lock therefore takes 16 cycles (40 ns) longer than the
shift and restart alone: 107.5 ns from the write to lock in both directions
between N = 15 and 8 in the model bench at tt (``signoff sim`` at commit
689e6a2), against 65 ns in the CI run of e4b60f2. A write during a recovery
waits for the relock, which took up to 144 cycles (360 ns) from the write to
lock at N = 15 in the logic bench's ±4.5 % cases (commit 689e6a2). A loop
that does not lock again within 1024 cycles of the write takes the step
regardless.

The locked pin and STATUS.locked read high only while the ratio in use
equals RATIO, so lock falls on the edge that takes a write that changes N and
stays low until the new N has locked. Software can write RATIO and poll
locked, and the first high read belongs to the new N. A write of the N
already in use changes nothing.

4.5 Loss of lock and relock
---------------------------

Lock is lost in every gear when a reference cycle holds no feedback edge or
two, which is a slip of the time error through half a reference period, and
when the code sum over 256 cycles exceeds LOSS_THRESHOLD. The code sum rule
is ignored while CONTROL.loss_enable is clear. The loop returns to gear 0
with the ring running.

While lock is not held, each slip moves the integrator toward the ring's
target by 896 / Δ fine loads, Δ being the cycles since the last slip the
same way (twice the cycles since the start for the first slip), because a
ring off by a fraction e of its target slips every 1/e cycles. Where that
step would take the integrator beyond its range, the ring is stopped for one
cycle and started again up to seven bands away, with the integrator moved
by about 180 / N fine loads a band. Where the integrator stays at either end
of its range for 16 cycles, locked or not, the ring starts again one band
the same way. The entry of that N is not changed by either.

A band search of that N alone runs with cal_busy set, after the entry is
cleared, where the step would need more than seven bands or pass band 0 or
63, or where lock has not come within 1024 cycles of a start. The search starts from the band in
use where the ring is too slow and 16 bands lower where it is too fast. When
the search and its trim restarts end, the loop starts again from the new
entry. A search that fails is not repeated until the loop is disabled or a
cold start runs.

4.6 Failed calibration
----------------------

The entry of an N is left invalid and cal_fail is set where the top band
still counts short of the target by more than one band step, where the
integrator reaches either end of its range during the acquisition, or where
the acquisition does not reach gear 3 within 1024 cycles. The calibration
goes on with the next N. cal_fail stays set until the next cold start.

4.7 Sequence timing
-------------------

The sequences run on the phase-domain model, fitted to transistor runs of
the blocks at the same corner, in the model bench of the clean-clone CI run
of e4b60f2. The model bench injects no noise. A relock case scales the
ring while it is stopped, against the entries that the table has shifted to
follow it, and a DVFS case scales it during the stop of the step. Its
figures without a row are given in the following table. They come before
the quiet window of the ratio step (section 4.4), which adds at least 16
cycles to each DVFS figure. The rows of the 1 % and 2 % steps in gear 3
come from the model bench of the clean-clone run of .ci/run on commit
7518b52, on the present tracking rule.

=========================================================================  ================================  ================================  ================================
figure (model)                                                             tt                                ss                                ff                              
=========================================================================  ================================  ================================  ================================
cold start of all eight N                                                  36.2 µs                           47.3 µs                           31.9 µs                         
relock, first edge a quarter to one DCO period late                        57.5, 60, 67.5, 107.5 ns          62.5, 80, 135, 142.5 ns           57.5, 57.5, 57.5, 65 ns         
relock with the ring 1 % fast and 3 % slow of its entries                  280, 357.5 ns                     285, 355 ns                       277.5, 365 ns                   
relock with the ring +3, −6, +6, −9 and +9 % off its entries, no search    347.5, 545, 695, 480, 375 ns      472.5, 157.5, 610, 250, 670 ns    300, 130, 650, 325, 400 ns      
DVFS 15 to 8 and back, the ring 1 % slower then 1 % faster                 282.5, 290 ns                     337.5, 310 ns                     277.5, 300 ns                   
DVFS 15 to 8 and back, the ring 3 % faster then 3 % slower                 500, 362.5 ns                     702.5, 362.5 ns                   647.5, 547.5 ns                 
DVFS steps after the ramp, the ring +6, −9, +9 and −6 % off, no search     460, 530, 562.5, 517.5 ns         1012.5, 302.5, 300, 302.5 ns      577.5, 352.5, 477.5, 582.5 ns   
ramp of −11 % at N = 15: band restarts, searches, unlocked cycles          3, 0, 319                         5, 0, 472                         3, 0, 372                       
then DVFS to N = 8: entry error, lock, search                              +0.84 %, 297.5 ns, 0              +0.55 %, 162.5 ns, 0              +0.96 %, 302.5 ns, 0            
largest \|dt\| over 5 µs in gear 3, N = 8 and 15                           2.72, 0.63 ps                     0.39, 0.82 ps                     19.70, 0.47 ps                  
1 % step in gear 3: unlocked cycles, within 25 ps after                    158, 435 ns                       172, 450 ns                       150, 420 ns
2 % slower in gear 3: unlocked cycles, within 25 ps after                  105, 265 ns                       101, 230 ns                       235, 572.5 ns
2 % faster in gear 3: unlocked cycles, within 25 ps after                  122, 310 ns                       122, 315 ns                       108, 285 ns
cycles locked on a ring more than 0.25 % off                               0                                 0                                 0                               
bench CPU time (block fit and model)                                       335 s (238 + 94 s)                364 s (263 + 97 s)                329 s (233 + 93 s)              
=========================================================================  ================================  ================================  ================================

The relock, DVFS lock time, DVFS frequency error and overshoot carry rows of
their own (section 5). Two rows of the project's own hold the sequences as
well: dvfs_ring_ratio counts the ratio steps that lock with the ring's own
frequency more than 1 % from the new N × 400 MHz (0 at every corner,
commit 62ef19c), and restart_cycle holds the shortest DCO cycle after a stop,
a band change from 19 to 4 or back with 10 or 50 ps of bit skew, and a
restart, against 1/(1.02 × 6.0 GHz) = 163.4 ps. The dco bench reads 220.9,
249.7 and 205.6 ps at 0 °C and 249.1, 281.3 and 231.1 ps at 105 °C at tt, ss
and ff (commits 5a4dab4 and b9a38ed, ``signoff sim`` at each corner). Sequences with larger disturbances are listed in
section 12.

5. Results
==========

The table below holds one line for each row of the specification, in the
order of the specification. It is generated by doc/results_table.tcl
(make results-table) from the clean-clone run of .ci/run on commit 3fdd69e,
whose report.json and spec/values.csv it reads. Sections 4.7 and 6 take their
figures from the runs that they name. The worst figure is
taken over every corner and temperature at which the row is held, and each
corner column gives the worse of the two temperatures where the row has
them. The margin is the distance to the limit in the unit of the row,
positive where the row is met. An empty corner cell is a corner at which the
row is not held, and the logic rows stand at tt because the logic bench has
no analog corner. The source column reads as follows:

* model is the phase-domain model, fitted to transistor runs of the same
  corner in the same bench run,
* schematic is the transistor netlists with estimated wire loads,
* estimate from schematic sensitivities is the jitter estimate of section
  6.2,
* model against schematic compares the two on the same phase step,
* RTL is the self-checking logic bench in Icarus,
* routed logic is the OpenROAD flow of the logic.

.. include:: results_table.rst

6. Block figures
================

6.1 TDC thresholds and mismatch
-------------------------------

The tdc bench finds the lo, mid, hi and flag thresholds at the arbiters by
bisection at six codes. Tres is half the lo to hi spacing. The flag place is
the distance of the flag from the centre in units of Tres. Its base load is
set for the codes that tracking uses (2 to 4). The mismatch bench draws a
threshold offset for every transistor of the TDC for 32 fixed seeds and
searches the thresholds at code 22. Both benches drive ref and fb as the top
level does: ref through the reference driver of section 2.1 with the DCO's
start flop and two wires on the pin, fb through the divider's output stage
with the logic's 1 fF clk_fb input and its wire. A threshold is the time
from the ref port's mid-supply crossing to the fb port's at which the output
changes. The figures of ``signoff sim`` of both benches at each corner at
commit a6d8bca (schematic) are given in the following table.

============================================  ==================  ==================  ==================
figure (schematic)                            tt                  ss                  ff
============================================  ==================  ==================  ==================
Tres at code 0, 8, 22                         0.251, 1.435,       0.131, 1.397,       0.269, 1.515,
                                              3.566 ps            3.623 ps            3.610 ps
Tres at code 40, 64, 127                      6.292, 9.895,       6.520, 10.325,      6.362, 10.005,
                                              19.359 ps           20.318 ps           19.543 ps
centre threshold                              +0.252 ps           −0.071 ps           +0.437 ps
largest \|flag place − 2\|, codes 8 to 127    0.053 (code 8)      0.202 (code 8)      0.062 (code 8)
base delay τo                                 94.7 ps             113.3 ps            84.7 ps
20 to 80 % rise of ref and fb at the ports    3.99, 4.78 ps       5.28, 6.97 ps       3.61, 3.25 ps
worst centre offset, 32 seeds                 1.238 ps            1.409 ps            1.225 ps
worst lo, hi and flag deviation, 32 seeds     +3.07, +4.72,       +4.72, +6.36,       +2.29, +3.65,
                                              +4.82 ps            +7.17 ps            +3.84 ps
wrong decisions, fb 0.4 to 1.1 ns early       0                   0                   0
and late
power at 400 MHz                              0.017 mW            0.015 mW            0.021 mW
============================================  ==================  ==================  ==================

The centre offset includes the nominal offset of the centre arbiter. The
centre threshold follows the difference of the edges at the two ports,
because the delay of the TDC's input inverters after the mid-supply crossing
grows with the rise time, by about a quarter of it: with the divider's
former output stage, whose fb rose in 16 ps at tt and 25 ps at ss, the
centre lay at −2.92 and −4.87 ps and the worst centre offset reached 4.37
and 7.05 ps (failure note 3.14). A reference edge slower than that of
section 2.1 moves the centre the same way. At code 8 a flag place is
measured to about ±0.09, from search brackets of 0.0375 to 0.075 ps against
a Tres of 1.4 ps. The side arbiters move several times further than the
centre, and further than the Tres that tracking reaches, so the resolution
loop needs an arbiter trim that the ports do not carry yet (section 12).

6.2 Jitter by source
--------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate from simulated sensitivities and
device noise. The jitter bench runs the bias and DCO at the codes that give
6.0 GHz, takes the impulse sensitivity of the ring from 54 charge kicks in
one transient and the noise of each device from .noise at 24 frozen points
of the cycle, among them points beside every ring node crossing, and weights each device by the sensitivity of its drain node
less that of its source node. The noise budget closes the loop at the
tracking shift and integrates from 10 kHz to 200 MHz with Tres held at
1.5·σΔt. The method and its checks are described in *woltile jitter
estimate*. The figures of ``signoff sim signoff/woltile.toml jitter --corner
tt`` at commit f44fc29 (estimate from the schematic, 140.9 CPU s), equal to
those of the run of commit b191c48 from which the model's noise sizes come,
are given in the following table.

==================================================  =======================
figure (estimate)                                   tt
==================================================  =======================
DCO phase noise at 1 MHz, 1/f² part                 −97.31 dBc/Hz
flicker corner                                      325 kHz
DCO supply power                                    4.644 mW
ring figure of merit, bound, margin                 −166.21, −165.20,
                                                    −1.01 dB
DCO in closed loop                                  0.262 ps
sigma-delta pattern                                 0.223 ps
reference (−150 dBc/Hz floor)                       0.072 ps
TDC quantization                                    0.060 ps
bias and header                                     0.038 ps
arbiters and delay cells, divider (kT/C estimate)   0.035, 0.031 ps
total rms, 10 kHz to 200 MHz                        0.362 ps
σΔt                                                 0.470 ps
loop bandwidth                                      10.9 MHz
==================================================  =======================

A ring oscillator's phase noise cannot beat 7.33·kT/P·(f0/Δf)², a figure of
merit of −165.20 dB at 25 °C, and the project's row ``ring_fom_bound`` holds
the margin to 0 dB. The estimate lies 1.01 dB beyond the bound after three
recorded attempts, which is not traced (section 12). An injected white
current gives the timing-error growth that the budget predicts within
0.06 dB, and the white noise of the ring and band device groups within
+0.47 and −0.05 dB, but the kit's devices are noisier
than long-channel theory at full gate drive (γ of 1.5 to 2.1, design review
of the woltile plan, section 4, finding 18), so the bound for this kit lies
higher and the estimate has lost more than the 1.01 dB.

The phase noise by source is plotted in doc/phase_noise.png, made by
doc/plots/plot_phase_noise.py from the same jitter run, whose total is
printed on the plot.

.. image:: phase_noise.png

The estimate puts the ring 9.3 dB below the −88 dBc/Hz noise target of the
plan and 5.8 dB below −91.5 dBc/Hz, the ring bound at its power scaled by a
channel-noise factor near 2 for the kit's devices, so σΔt is near 0.47 ps
and Tres settles near codes 2 to 4. The jitter figures hold for this
estimate alone. Tracking and lock hold with the DCO noise raised to
−91.5 dBc/Hz at every corner (section 6.3).

6.3 Resolution tracking
-----------------------

The tracking bench runs the phase-domain model at N = 15 with seeded noise
drawn from the sizes of the noise budget (DCO white and flicker FM, and white
noise at the TDC input). The TDC thresholds come from searches at six codes
in the same run. The resolution loop starts from code 127, where its
acquisition gear brings the code down in about 17 windows, and runs 52
windows of 2000 reference cycles with the spectrum of the budget (white).
It then runs 42 windows with the flicker corner raised fourfold (flicker),
from the white case's last Tres code raised by 4, and 52 windows from code
127 with the DCO's 1/f² noise raised to −91.5 dBc/Hz at 1 MHz (noisy), the
ring bound at the ring's power scaled by a channel-noise factor near 2.
Converged Tres is the mean of the last 32 windows. The figures of ``signoff
sim signoff/woltile.toml tracking`` at each corner, commit 3561f5d (model,
six cores shared by nine jobs), are given in the following table.

=================================================  ===============  ===============  ===============
figure (model)                                     tt               ss               ff
=================================================  ===============  ===============  ===============
σΔt, white / flicker / noisy                       0.470 / 0.491 /  0.468 / 0.486 /  0.472 / 0.491 /
                                                   0.733 ps         0.726 ps         0.731 ps
converged Tres, white / flicker / noisy            0.697 / 0.744 /  0.649 / 0.674 /  0.762 / 0.791 /
                                                   1.086 ps         1.006 ps         1.128 ps
mean Tres code, white / flicker / noisy            3.00 / 3.31 /    3.03 / 3.19 /    3.19 / 3.38 /
                                                   5.56             5.34             5.59
Tres error, white / flicker / noisy                1.15 / 0.99 /    7.55 / 7.62 /    7.58 / 7.26 /
                                                   1.19 %           7.66 %           2.92 %
windows to converge, white / flicker / noisy       17 / 4 / 17      17 / 4 / 17      17 / 5 / 17
windows clipped by the 3-bit counter               11 / 5 / 9       13 / 7 / 7       12 / 5 / 8
unlocked cycles after the first lock               0 / 0 / 0        0 / 0 / 0        0 / 0 / 0
gear steps back to gear 2                          1 / 3 / 74       2 / 2 / 95       0 / 0 / 63
falls to gear 0 with lock held                     0 / 0 / 0        0 / 0 / 0        0 / 0 / 0
flag offset of the worst mismatch seed             −4.733 ps        6.953 ps         −3.486 ps
Tres error that offset implies, white              334.6 %          80.9 %           253.6 %
bench CPU time                                     770.7 s          705.2 s          693.5 s
=================================================  ===============  ===============  ===============

The noisy case lands at code 0 when its acquisition gear ends, as the white
case lands near code 3, and climbs back at 2 codes a window. The tracking
shift stays at its reset value of 6. The 10,000- and 20,000-cycle runs at
tt took 24.9 and 47.1 CPU seconds, a ratio of 1.888. The bench prints the
error as a magnitude.

Tracking and lock therefore hold up to −91.5 dBc/Hz at every corner, which
the rows tres_tracking_noisy and lock_noisy hold in every sign-off run. The
noisy case at −88 dBc/Hz, the noise target of the plan, runs outside CI
(``make tracking-noisy``, commit 3561f5d, model). The results are given in
the following table.

=================================================  ===============  ===============  ===============
figure (model), noisy case at −88 dBc/Hz           tt               ss               ff
=================================================  ===============  ===============  ===============
σΔt                                                1.135 ps         1.128 ps         1.094 ps
converged Tres, mean Tres code                     1.905 ps, 11.03  1.884 ps, 10.97  1.715 ps, 9.44
Tres error                                         11.91 %          11.36 %          4.48 %
unlocked cycles after the first lock               0                0                0
gear steps back to gear 2, falls to gear 0         213, 0           215, 0           163, 0
=================================================  ===============  ===============  ===============

6.4 DCO tuning
--------------

The dco bench sweeps all 64 bands at both fine ends at 0 and 105 °C, and
finds the codes that give 6.0 GHz. Its figures in the CI run of 89a0b63
(schematic) are given in the following table, at 0 / 105 °C.

=======================================  ===============  ===============  ===============
figure (schematic), 0 / 105 °C           tt               ss               ff
=======================================  ===============  ===============  ===============
band at 6.0 GHz                          34 / 42          43 / 52          30 / 37
fine step at 6.0 GHz                     0.111 / 0.117 %  0.103 / 0.110 %  0.118 / 0.124 %
ring power at 6.0 GHz                    4.59 / 4.67 mW   3.35 / 3.41 mW   6.59 / 6.65 mW
header drop                              24.2 / 28.2 mV   23.8 / 28.4 mV   25.3 / 28.4 mV
start delay at trim 0                    116 / 132 ps     142 / 159 ps     99 / 113 ps
fastest cycle after a stop and band      1.0020 / 1.0011  1.0012 / 1.0013  1.0011 / 1.0013
change, over the steady cycle
=======================================  ===============  ===============  ===============

The tuning curves of every band at tt, ss and ff, at fine codes 0 and 63
and at 0 and 105 °C, are plotted in doc/tuning_curves.png (make tuning,
make tuning-plot), from dco bench runs of commit adb10de.

.. image:: tuning_curves.png

The divider and output buffer carry no row. In the wire-load runs at
0.15 fF (section 7) the divider counts correctly up to 10 GHz, the top of its
sweep, at N = 8 and 15 at every corner, with 97.3 ps from the ring edge to
clk_fb at tt (commit e3110ae). The output buffer gives a duty cycle of
50.44 % and draws 0.35 mW at tt (commit 3616a98).

6.5 Transistor loop
-------------------

The loop bench runs the whole transistor deck (DCO, bias, TDC, divider and
output buffer with its 100 fF load) with the logic in d_cosim at N = 15. It
starts from preset codes chosen by its own open-loop runs at the corner, with
the start trim that gives a first time error of 60 to 100 ps. Lock is judged
on the first 40 reference cycles after the ring fires: the lock detector is
held over the last 16 of them, \|Δt\| stays within the Tres of code 127 on
each, the code changes sign at least twice among them and the 16-cycle
frequency lies within 0.1 % of 6.0 GHz. From the 42nd cycle the reference
edges come 1.5·Tres later, and ten more cycles give the response in lock. The
figures of the clean-clone run of .ci/run on commit 7518b52 (schematic,
pinned to two cores) are given in the following table.

========================================================================  ===============================================  ===============================================  ===============================================
figure (schematic)                                                        tt                                               ss                                               ff
========================================================================  ===============================================  ===============================================  ===============================================
preset band, fine code, start trim                                        37, 36.76, 3                                     52, 32.74, 0                                     30, 31.50, 7
first time error                                                          +79.0 ps                                         +97.1 ps                                         +88.0 ps
lock declared after the ring fires                                        56.25 ns                                         56.25 ns                                         56.25 ns
lock held over the last cycles                                            17                                               17                                               17
largest abs(dt) in the last 16 cycles, against the Tres bound             7.67 / 19.36 ps                                  4.60 / 20.32 ps                                  8.18 / 19.54 ps
code sign changes in the last 16 cycles                                   4                                                5                                                3
16-cycle frequency error                                                  0.0050 %                                         0.0152 %                                         0.0033 %
TDC centre in the loop, and in the threshold search                       -0.10, +0.25 ps                                  -0.57, -0.07 ps                                  -0.19, +0.44 ps
approach to the first crossing, largest difference over first error       cycle 7, 4.03 %                                  cycle 8, 2.67 %                                  cycle 7, 2.66 %
step in lock, largest difference over the step                            29.0 ps, 16.56 %                                 30.5 ps, 2.98 %                                  29.3 ps, 6.44 %
supply power                                                              5.03 mW                                          3.75 mW                                          7.04 mW
CPU time, of which a reference cycle                                      566 s, 10.1 s                                    517 s, 9.2 s                                     742 s, 13.1 s
loop runs stopped and run again at a smaller step                         0                                                0                                                1
========================================================================  ===============================================  ===============================================  ===============================================

The power covers the DCO, bias, TDC, divider and output buffer, not the
logic. The run ends in gear 1, so the gear shifts are judged on the model and
in the logic bench. The model agreement of section 6.6 is taken from the same
runs. The same loop at N = 8 and 11 at every corner runs outside CI with
``make -j2 loops`` and is recorded in *woltile transistor loop at N = 8 and
11*, which gives no commit for its runs and compares the model on the time to
a quarter of the start step. All six lock there, and the run at N = 11, ff
counts as failed only because its start trim reaches a first time error of
−47.2 ps, short of the 60 ps that the bench asks for.

The lock transient at tt is plotted in doc/lock_transient.png, made by
doc/plots/plot_lock.py (make lock-plot) from loop_trace.csv of the loop bench
at tt in the same run.

.. image:: lock_transient.png

6.6 Model agreement
-------------------

The phase-domain model runs from the loop's own preset, first time error,
band gain and TDC thresholds. The thresholds are moved to the centre that the
loop's own decisions give between the first sign change and the step, because
in the loop the centre arbiter decides up to half a ps away from the
threshold search's centre, and the model's deck has a breakpoint 4 ps ahead of each reference
edge, so that its TDC decides on the time error at the edge. Two comparisons
are made, each as the largest difference of the time errors over its own
step:

* the approach: the model's free run against the transistor run from the
  first cycle to the first crossing of zero, over the first time error;
* the step in lock: a model run whose logic takes the transistor logic's TDC
  decisions, read from the logic's trace in the transistor run, up to the
  cycle before the step, and whose time error is set to the transistor's at
  the step, so that both loops meet the step from the same integrator, gear
  and gear counters; compared over the ten cycles from the step, over the
  step. The bench fails unless the model logic's integrator, fine word, gear,
  gear count and lock at the step equal the transistor logic's.

model_agreement is the larger of the two. Known-answer tests
(tests/agreement.test) run the same comparison on three recorded transistor
runs at tt with first time errors of 62 to 99 ps: a model with DCO gain 1.3
or 0.75 times the fitted one or half the Tres must score over 20 %, and the
fitted model, gain 0.97 and 1.03 times and the centre 0.5 ps off under it;
every case holds but half the Tres on the run with a 62 ps first error,
which scores 14.15 % (section 12). The fitted model scores 13 to 15 % there,
mostly from the sigma-delta's pattern, which the noiseless model replaces by
its fraction. A
model with half the Tres (planted fault fault_model_tres) is caught by the
step response. The approach and the step at tt are plotted in
doc/phase_step.png (make phase-step-plot, doc/plots/plot_phase_step.py) from
the loop bench at tt of the clean-clone run of .ci/run on commit 7518b52.

.. image:: phase_step.png

7. Margins at doubled wire loads
================================

``make -j3 wire-study`` runs every block bench at every corner, and the
transistor loop at tt, with wire_cap at 0.15 fF and at 0.3 fF, and writes the
*Wire-load study*. The dco runs are of commit dd29b43, the tdc runs of
202d855 (tt at 0.15 fF of 4b1d8cd), the divider runs of e3110ae, the
clock_buffer runs of 3616a98 and the loop runs of 4b1d8cd. The
smallest margin of each row over the corners is given in the following
table (schematic).

===============  =========  ================  ==============  ==============  ================
row              limit      at                margin 0.15 fF  margin 0.3 fF   largest loss
===============  =========  ================  ==============  ==============  ================
tuning_low       max 3.2    ff, 0 °C          0.4544 GHz      0.4540 GHz      0.0007 GHz (ss)
tuning_high      min 6.0    ss, 105 °C        1.027 GHz       1.025 GHz       0.0074 GHz (ff)
band_overlap     min 25     ss, 0 °C          18.08 %         18.30 %         none
tres_low         max 2      ff                1.714 ps        1.700 ps        0.0279 ps (ss)
tres_high        min 12     tt                7.376 ps        7.522 ps        none
tres_monotonic   min 0      ff                0.1045 ps       0.1111 ps       0.0031 ps (tt)
power            max 30     tt                24.97 mW        24.96 mW        0.009 mW
model_agreement  max 20     tt                14.17 %         13.68 %         0.49 %
lock_typical     min 1      tt                0               0               none
lock_corners     min 1      tt                0               0               none
===============  =========  ================  ==============  ==============  ================

No row moves to the wrong side of its limit at 0.3 fF. The largest moves are
in the divider latency (+15 to +30 ps), the DCO start delay (+6 to +11 ps)
and the TDC base delay (+3 to +5 ps). The loop at tt then takes start trim 1
instead of 4 and still locks. At ss the tdc bench counts one wrong flag
decision at code 127 with 0.3 fF, because the flag settles just after the
bench reads it (section 12). The wire-load study does not run the model,
tracking, mismatch or jitter benches, nor the loop at ss and ff.

8. Corner crossings
===================

``make -j3 crossings`` runs the dco, tdc, divider and clock_buffer benches at
the crossings that the specified ranges allow, and writes *Corner crossings*.
The runs are of commits 202d855, 3616a98, be8511f and e7caebd, and
*Corner crossings* gives the commit of each. A case is held to the rows of the
corner whose transistors it uses. The cases are given in the following table.

====================  ============================================================
case                  settings
====================  ============================================================
slow_cold             ss transistors, 0 °C, 0.665 V
fast_hot_low          ff transistors, 105 °C, 0.665 V
slow_fast_passives    ss transistors and supply, resistors and capacitors at 0.8
fast_slow_passives    ff transistors and supply, resistors and capacitors at 1.2
====================  ============================================================

The smallest margin of each row over the cases is given in the following
table (schematic).

===============  ==========  ===================  ==================
row              limit       case                 smallest margin
===============  ==========  ===================  ==================
tuning_low       max 3.2     fast_slow_passives   0.4552 GHz (0 °C)
tuning_high      min 6.0     slow_fast_passives   1.071 GHz (105 °C)
band_overlap     min 25      slow_cold            18.08 %
tres_low         max 2       fast_slow_passives   1.714 ps
tres_high        min 12      fast_slow_passives   7.512 ps
tres_monotonic   min 0       slow_cold            0.0798 ps
===============  ==========  ===================  ==================

Every block works and meets its rows in every case. The output buffer edges
miss their design target of 25 ps in slow_cold (27.7 ps rise, 26.4 ps fall),
which is not a row.

9. The DCO at fixed codes
=========================

The dco bench holds the codes that give 6.0 GHz at each corner and
temperature end, and runs them at 0.665, 0.700 and 0.735 V and at the other
temperature end. The headroom is the supply or temperature change that the
fine range takes up from its middle code. The figures of the CI run of
89a0b63 (schematic) are given in the following table.

==========  ==========  ========================  ==========  =========  ========  ======  ========  ========
corner      band, fine  f at 0.665, 0.700 and     f at the    per 1 %    drift     fine    headroom  headroom
                        0.735 V (GHz)             other end   of supply  (ppm/°C)  span    supply    temp
                                                  (GHz)
==========  ==========  ========================  ==========  =========  ========  ======  ========  ========
tt, 0 °C    34, 26      5.7061, 5.9975, 6.2574    5.3422      0.919 %    −1041     6.98 %  3.80 %    33.5 °C
tt, 105 °C  42, 28      5.7363, 6.0022, 6.2448    6.7267      0.847 %    −1150     7.40 %  4.37 %    32.2 °C
ss, 0 °C    43, 32      6.0022, 6.3460, 6.6572    5.3628      1.032 %    −1015     6.55 %  3.17 %    32.3 °C
ss, 105 °C  52, 34      6.0018, 6.3109, 6.5966    6.7031      0.942 %    −1113     7.04 %  3.74 %    31.6 °C
ff, 0 °C    30, 31      5.5414, 5.7875, 6.0034    5.3552      0.798 %    −1028     7.56 %  4.73 %    36.8 °C
ff, 105 °C  37, 30      5.5702, 5.7968, 6.0008    6.7171      0.743 %    −1137     7.91 %  5.33 %    34.8 °C
==========  ==========  ========================  ==========  =========  ========  ======  ========  ========

A stored entry therefore holds over 3.2 to 5.3 % of supply or 32 to 37 °C
from where it was found. A supply step beyond that costs a relock, and a
regulated or compensated ring supply is not built.

10. Area and power
==================

The area of each analog block is estimated from its devices by
``make area`` (*woltile block area*, commit bb4936a): fins and gate
pitches of the PDK, each capacitor as a MOS capacitor at a measured 0.1513 fF
a fin, and a factor of 2 for wiring, wells and spacing. It is an estimate
from the schematic, not a layout. The area of the logic is the area of the
placed cells before fill, and the routed block with its fill cells is given
beside it. The power of the transistor loop is that of the loop bench locked
at 6.0 GHz. The power of the logic is the flow's estimate at 400 MHz with
OpenSTA's default switching activity, at the faster and hungrier of the two
Liberty corners, because the PDK's flow has no typical corner. The loop
figures come from the clean-clone run of .ci/run on commit bdb8132,
pinned to two cores (loop bench at tt), and the logic figures from the flow
bench at commit d4973ab. The figures are given in the following table.

================================  ==================  ==================
block                             area (µm²)          power
================================  ==================  ==================
bias                              964                 in the loop
dco                               2298                in the loop
tdc                               20                  in the loop
divider                           2                   in the loop
clock_buffer                      2                   in the loop
analog blocks                     3286                5.033 mW (tt)
routed logic                      1452 (3644.8 with   8.09 mW (fast)
                                  fill)
total                             4738                13.13 mW
================================  ==================  ==================

The 20 pF ring decoupling and the 10 pF bias filter are 88 % of the analog
estimate. In the same run the transistor loop draws 3.753 mW at ss and
7.036 mW at ff. The routed logic comes from the flow bench at commit d4973ab
(``signoff sim signoff/woltile.toml flow``), where it draws 5.33 mW at the
slow Liberty corner. The logic synthesised to 9,539 cells (1287.0 µm²) with
about 1,370 flip-flops and draws two and a half to four times the 2 mW that
the plan budgets for it; its size is open (``signoff/pending``, ``review4_logic_size``). The total stays well inside the 30 mW of the power row, which holds the
transistor loop alone.

11. Routed logic
================

woltile_ctrl goes through the stock ASAP7 OpenROAD flow (flow/config.mk,
flow/constraint.sdc) on the LVT cells, with clk_ref at 2.5 ns, clk_fb at
1.25 ns (the band search keeps it below 750 MHz) and clk_sd at 640 ps (the
ring's top frequency over four). The TDC inputs arrive 40 to 250 ps after the
rising reference edge and are captured on its falling edge, the register bus
has 50 to 1000 ps, and the outputs are budgeted 500 ps before the next rising
edge into 5 fF. The crossings between the three clocks are bounded to one
period of the receiving clock with no hold check. Both corners carry a 5 %
early and late derate, and the slack is read after extraction. Routing is
capped at M5, the detailed router reuses the pin access of global routing,
and every cell is placed with one free site beside it. The AO and OA cells
whose adjacent input pins share three M2 tracks are left out, because two
vias on one track there break the M2 end-of-line rule. The results of
``signoff sim signoff/woltile.toml flow`` at commit d4973ab, on a machine
running two other benches, are given in the following table.

=========================  ==============================
figure (routed logic)      value
=========================  ==============================
setup slack, slow corner   +57.0 ps (SS, 0.63 V, 100 °C)
setup slack, fast corner   +338.6 ps (FF, 0.77 V, 25 °C)
hold slack, slow corner    +36.6 ps
hold slack, fast corner    +7.5 ps
route violations           0
cells after synthesis      9,539 (1287.0 µm²)
cell area                  1452 µm² placed before fill
                           (40 % utilisation), 3644.8 µm²
                           with fill (33,595 cells)
power                      5.33 mW slow, 8.09 mW fast
CPU time                   2430.9 s on 4 threads
=========================  ==============================

The logic was 12,727 cells before, 4530.8 µm² with fill and 6.04 / 9.13 mW
(clean-clone run of .ci/run on commit bdb8132), with the same logic
function cycle for cycle.

The Liberty corners of the PDK are wider than the specified supply: the slow
corner is timed at 0.63 V against the 0.665 V of the ss corner. The placement
of the cells and the clock trees are shown below, from the flow's own
pictures of the run on 1d6b0bd (doc/plots/plot_routed.py, make routed-plot),
before the routing changes. The layout fault of the project stops the
detailed router after its first pass, and the flow bench then counted 1,879
route violations in a run of commit e33e3c8.

.. image:: routed_logic.png

12. Known limits
================

Every item below stands in ``signoff/pending``, which CI prints with its
best figure and the run that made it. The key of the pending list is given
in parentheses.

12.1 Rows not met
-----------------

One row, of the project's own, is not met in the clean-clone run of .ci/run
on commit 3fdd69e.

* ring_fom_bound. The ring figure of merit of the jitter estimate lies 1.01 dB
  below the 7.33·kT/P bound after three recorded attempts (section 6.2).

12.2 Parts not built
--------------------

The parts in the following table are not built yet.

===============  ============================================================================
part             what is missing
===============  ============================================================================
model_noise      noise in the model bench, which stays noiseless (the tracking bench has it)
variant_3bit     the 3-bit TDC variant under the same control loop
===============  ============================================================================

12.3 Open cases
---------------

The cases below are met by no row, are run outside CI, or are faults found
and not yet fixed.

* Agreement test with half the Tres (agreement_tres_half_62ps). On the
  recorded run with a 62.08 ps first time error, a model with half the Tres
  scores 14.15 % on the agreement measure, under the 20 % that a wrong model
  must exceed (section 6.6).
* CPU of the whole run (cpu_budget_total, cpu_timeout_headroom). The run
  takes more than its limit of 11,000 CPU seconds and, pinned to two cores,
  100 minutes, and some time-outs are less than twice the CPU of their
  slowest run.
* Bench costs (tracking_cpu, flow_cpu, model_cpu). The tracking, flow and
  model benches take more CPU than asked of them.
* Fine word at an integer carry (fine_carry_glitch). The integer of the fine
  word reaches the ring on the reference edge and its fraction 0.8 to 1.1 of
  a cycle later at N = 15 through the sigma-delta, so at a carry the ring
  runs up to one load off for most of a cycle.
* Fraction lag in the model (model_fraction_lag). The phase-domain model
  applies the whole fine word on the edge. With the fraction's lag modelled,
  the tracking bench's noisy case reads 17.6 to 24.1 % at ss, over the 15 %
  of tres_tracking_noisy.
* Supply step (review2_supply_step) and 2 % steps (review_loss_2pct). A 1 %
  or 2 % frequency step in tracking loses lock at every corner and relocks
  within 2 µs (section 4.7).
* Gear falls at the tracked Tres (tracked_tres_gear_falls). After a gear step
  the offset of the previous gear's limit cycle gives 16 outer codes in a
  row in gear 1 or 2, and the gears fall back to gear 0 with lock held.
* Model edges (model_fb_edge, model_edge_lag). The model's bridges see an fb
  edge, and its TDC flip-flops the comparators, at analog steps up to 625 ps
  away from the edge.
* Centre arbiter in the loop (tdc_centre_in_loop). In the transistor loop the
  centre arbiter decides 0.35 to 0.63 ps earlier than the threshold search
  puts it. The loop bench moves the model's thresholds to the loop's centre,
  the model and tracking benches do not.
* Arbiter offsets (review2_flag_offset, review3_centre_margin). The side
  arbiters and the flag move several ps over 32 seeds, and the ports carry
  no arbiter trim. centre_offset holds with 44 % margin at ss on the
  project's seeds; another set of seeds is not run with the top-level drive.
* Spacing at code 0 (tdc_code0_spacing). The two side spacings at code 0
  differ by a factor of 2 to 4, between searched codes that the model
  interpolates linearly.
* Flicker case of tracking (tracking_flicker), TDC and divider noise
  (tdc_noise), flicker parameters (flicker_cards) and the budget at
  −80 dBc/Hz (budget_minus80) of the jitter estimate.
* Drift at fixed codes (review2_fine_range). A stored entry holds over 3.2 to
  5.3 % of supply or 32 to 37 °C (section 9). A regulated or compensated ring
  supply is not built.
* Loop at N = 11, ff (loop_n11_ff_step), and the wire-load study
  (wire_tdc_flag_ss, wire_start_trim, clock_buffer_edges), run outside CI.

13. Release readiness
=====================

woltile is ready for release when ``signoff run signoff/woltile.toml
--release`` ends in SIGNOFF PASS. The release run on a clean clone of commit
a916fb8 ended in SIGNOFF FAIL (exit 1) after 41 min 59 s. The lock check
passed, the spec check met 21 of its 22 rows in 1765 s, and the faults check
caught all four faults in 754 s. Its one open item is the row logic_bench
(section 12.1), which fails under the release bars although it is on the
pending list. An earlier release run, on 9e17b06 before the flow bench was
added, also ended in SIGNOFF FAIL, with logic_bench and the three rows of
the routed logic open. A release also waits for the parts and cases of
section 12.
