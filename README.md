# woltile

woltile is the per-tile clock generator of a many-tile accelerator with per-tile
voltage and frequency scaling. It is a bang-bang digital PLL that multiplies a
400 MHz reference by an integer N of 8 to 15, to 3.2 to 6.0 GHz. Its phase
detector is a 2-bit mid-rise TDC whose resolution Tres is set in the background
by a resolution control loop, which counts samples beyond a flag threshold at
2·Tres and holds Tres near 1.5·σΔt. The analog blocks are hand-written SPICE on
the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 105 °C, and the logic is
synthesisable SystemVerilog clocked by the reference.

```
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
```

## Results

The table below gives the figures measured so far. Each names the bench that
made it and whether it comes from the schematic (transistor netlists, no
layout) or from the model. Nothing is drawn on ASAP7, so no figure comes from
an extracted layout. Rows that are not met or not built yet stand in
`signoff/pending`.

The block figures are worst cases over the corners tt, ss (0.665 V) and ff
(0.735 V), at 0 and 105 °C where the row asks for both temperature ends.

| row | figure | limit | result | source | run |
|---|---|---|---|---|---|
| tuning_low | lowest frequency of the lowest band | ≤ 3.2 GHz | 2.746 GHz | schematic | dco bench, ff at 0 °C |
| tuning_high | highest frequency of the highest band | ≥ 6.0 GHz | 7.028 GHz | schematic | dco bench, ss at 105 °C |
| band_overlap | smallest overlap of adjacent bands | ≥ 25 % | 43.1 % (band 0) | schematic | dco bench, ss at 0 °C |
| tres_low | Tres at code 0 | ≤ 2 ps | 0.468 ps | schematic | tdc bench, ss |
| tres_high | Tres at code 127 | ≥ 12 ps | 19.96 ps | schematic | tdc bench, tt |
| tres_monotonic | smallest Tres step | ≥ 0 ps | 0.091 ps | schematic | tdc bench, ff |
| lock_typical | transistor loop locks and holds at 6.0 GHz | locked | locked | schematic | loop bench, tt |
| lock_corners | the same at every corner | locked | locked at tt, ss and ff | schematic | loop bench in `signoff run`, tt, ss and ff |
| power | loop supply power at 6.0 GHz | ≤ 30 mW | 5.03 mW | schematic | loop bench, tt |
| relock | standby release to lock, retained codes, N = 15 | ≤ 150 ns | 50 ns at tt, ss and ff | model | model bench, tt, ss and ff |
| relock_stretch | the same, stretch | ≤ 100 ns | 50 ns | model | model bench, tt, ss and ff |
| dvfs_lock | ratio write to lock, worse of 8 to 15 and 15 to 8 | ≤ 600 ns | 57.5 ns (ff) | model | model bench, tt, ss and ff |
| dvfs_frequency | worst 16-cycle frequency error from 600 ns after the step | ≤ 0.1 % | 0.161 % at tt (missed), 0.0044 % at ss, 0.0001 % at ff | model | model bench, tt, ss and ff |
| dvfs_overshoot | highest cycle frequency over 6.0 GHz | ≤ 1.02 | 1.0068 (tt) | model | model bench, tt, ss and ff |

The transistor loop at tt starts from the preset codes that its own open-loop
runs choose at that corner (band 37, fine code 37.17, start trim 4) with a
first time error of +85 ps (the DCO late), and runs 40 reference cycles after the ring
fires. Lock is declared 43.75 ns (17.5 reference cycles) after the ring fires, and the output
averaged over the last 16 cycles lies 0.0039 % from 6.0 GHz. The power
figure covers the DCO, bias, TDC, divider and output buffer with its 100 fF
load, not the logic. The run took 1473 s of CPU.
In the whole `signoff run` of CI on a clean clone the loop also locked at ss
(start error +91 ps, lock at 43.75 ns, 0.0066 %, 3.75 mW, 1301 s of CPU) and at
ff (+86 ps, 43.75 ns, 0.0043 %, 7.04 mW, 1704 s of CPU), each run sharing the
eight cores with the other benches. At ff the direct run is close to the 30
minutes a corner past which the specification asks for the two-run form. Its lock transient is
plotted in `doc/lock_transient.png`, made by `doc/plots/plot_lock.py` from the
run's `loop_trace.csv`.

The model rows come from the phase-domain model (`doc/model.rst`), whose
DCO band table, start and divider delays and TDC thresholds are measured on
the transistor blocks of the same corner in the same bench run. No noise is
injected. One bench run per corner calibrates all eight N, relocks from
standby, steps N from 15 to 8 and back and holds each for 5 µs, and repeats
relock and DVFS with stale codes and a late first edge. dvfs_frequency misses
at tt because at N = 8 the time error drifts to 53 ps in tracking, lock is
lost for 44 cycles, and the re-acquisition gives 0.161 %. The bench took
227 s of CPU at tt, 208 s at ss and 211 s at ff, of which the block fit took
171 to 192 s and the model run 33 to 35 s (870 to 1000 reference cycles a CPU
second).

Block figures that carry no row of their own are given in the table below.

| figure | result | run |
|---|---|---|
| fine step at 6.0 GHz | 6.66 MHz (0.111 %) | dco bench, tt at 25 °C |
| ring power at 6.0 GHz | 4.65 mW, header drop 25 mV | dco bench, tt at 25 °C |
| start delay, trim 0 | 121 ps from ref to the first ring edge | dco bench, tt at 25 °C |
| divider count | correct up to 10 GHz (the top of the list) at N = 8 and 15 | divider bench, tt, ss and ff |
| divider latency | 97 ps, first edge on clock edge N | divider bench, tt |
| output buffer | duty 50.4 %, edges 18 ps, 0.35 mW | clock_buffer bench, tt |
| TDC thresholds at code 64 | +10.1, -9.6 and +21.0 ps from the centre | tdc bench, tt |

The other rows of the specification (resolution tracking, centre offset,
jitter and the flow) wait for parts that are not built yet, as
`signoff/pending` lists. The logic bench is described in section 3.

## 3. Registers

### 3.1 Register map

The logic (woltile_ctrl) is controlled through sixteen 16-bit registers on
clk_ref. A write is taken on the rising edge of clk_ref while `reg_write` is
high, and `reg_read_data` follows `reg_address` without a clock. The
registers are listed in the following table.

| address | name | access | bits | field | reset |
|---|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0 | enable | 0 |
| | | | 1 | loss_enable | 1 |
| | | | 2 | standby | 0 |
| | | | 3 | calibrate, a 1 starts a cold start (reads 0) | 0 |
| | | | 4 | a 1 clears STATUS.write_error (reads 0) | 0 |
| 0x1 | RATIO | rw | 2:0 | target N − 8 | 7 |
| 0x2 | BAND_PRESET | rw | 5:0 | band used where RATIO has no valid entry | 32 |
| 0x3 | INTEGER_PRESET | rw | 5:0 | integrator integer part, likewise | 32 |
| 0x4 | FRACTION_PRESET | rw | 13:0 | integrator fraction, likewise | 0 |
| 0x5 | TRACK_SHIFT | rw | 3:0 | tracking shift k, limited to 8 | 6 |
| 0x6 | START_TRIM | rw | 2:0 | start trim used where RATIO has no valid entry, and during an acquisition | 0 |
| 0x7 | TRES_INITIAL | rw | 6:0 | Tres code at a start before the first completed calibration | 127 |
| 0x8 | LOCK_THRESHOLD | rw | 7:0 | largest code sum over 16 cycles at lock | 16 |
| 0x9 | LOSS_THRESHOLD | rw | 9:0 | code sum over 256 cycles beyond which lock is lost | 760 |
| 0xA | STATUS | ro | 0 | locked | 0 |
| | | | 2:1 | gear | 0 |
| | | | 3 | dco_arm | 0 |
| | | | 6:4 | flag count of the last resolution window | 0 |
| | | | 7 | cal_busy | 0 |
| | | | 8 | cal_done | 0 |
| | | | 9 | cal_fail | 0 |
| | | | 10 | write_error | 0 |
| 0xB | FINE | ro | 15:0 | fine_word[19:4], 6.10 fine loads | 0 |
| 0xC | TRES | ro | 6:0 | Tres code | 127 |
| | | | 7 | Tres half code | 0 |
| 0xD | TABLE_INDEX | rw | 2:0 | code table entry (N − 8) shown in TABLE_ENTRY | 0 |
| 0xE | TABLE_ENTRY | ro | 15 | valid | 0 |
| | | | 14:12 | start trim | 0 |
| | | | 11:6 | band | 0 |
| | | | 5:0 | integrator integer part | 0 |
| 0xF | BAND_COUNT | ro | 9:0 | feedback edges counted in the last band counter window | 0 |

A write is illegal when it goes to a read-only register, when it sets
calibrate while a calibration runs, while the loop is not enabled or together
with standby, and when it goes to RATIO while a calibration runs. An illegal
write changes nothing and sets STATUS.write_error, which stays set until
CONTROL is written with bit 4 set or the block is reset.

The loop filter runs in four gears, given in the following table in fine
loads a code unit. The step out of gear 0, and every fall back into it, loads
the integrator with the mean fine word of the last 16 cycles. The other steps
keep the integrator.

| gear | proportional β | integral α | length |
|---|---|---|---|
| 0 | 1 (2 during the approach) | 2^-4 (none during the approach) | until lock |
| 1 | 1 | 2^-6 | 48 cycles |
| 2 | 2^-3 | 2^-9 | 96 cycles |
| 3 (tracking) | 2^-k | 2^-(k+6) | until loss of lock |

The approach lasts from a start until the code first changes sign, for at
most 8 cycles.

### 3.2 Operating sequences

**Cold start.** Setting CONTROL.calibrate with the loop enabled runs a band
search and an acquisition for each N from 8 to 15. The search runs the ring at
ratio 15 with the fine code at 32.0 and counts feedback edges over windows of
256 reference cycles, for which the target count is 256 × N / 15. It steps
the band upward, from band 0 for N = 8 and from the band chosen for the
previous N after that. The first band whose count reaches the target ends the
search, so the ring never runs more than one band above the highest target.
Of that band and the one below it, the band whose count is nearer the target
is taken. The ring is stopped for each band change. The loop then locks at
that N from an integrator of 32.0 and the START_TRIM register, and when it
reaches the tracking gear its band and integrator are stored as the entry of
that N. The start trim is then found by three restarts from the stored codes.
Each restart stops the ring for one cycle, tries the next trim bit from the
top and keeps it where the first code the loop uses still reads early, so
the entry holds the largest trim with a negative first time error. When the
last N is stored, cal_busy falls, cal_done rises and the loop starts at the
N in RATIO from its entry.

**Starts from the table.** Every start loads band, integrator and start trim
from the entry of the N in RATIO where that entry is valid, and from the
preset registers where it is not. Once a calibration has completed, a start
keeps the Tres code as it stands rather than loading TRES_INITIAL. dco_arm
rises after a rising clk_ref edge and the ring fires on the next one.

**Standby and relock.** Setting CONTROL.standby stops the ring low and drops
lock, while the code table and the Tres code are kept. Clearing it starts the
loop again from the entry of the N in RATIO. A standby set during a
calibration takes effect when the calibration ends.

**DVFS step.** A write to RATIO that changes N while the loop runs lowers
dco_arm on the same edge. dco_arm rises again one cycle later with the band,
integrator, start trim and ratio of the new N, and the ring fires on the
following edge, so the output is held low for two reference periods less the
stop delay of the ring. The gears restart from gear 0.

**Loss of lock.** Lock is lost when the code sum over 256 cycles exceeds
LOSS_THRESHOLD, or when the time error slips through half a reference period,
which the logic sees as a step between the flag and the early code in one
cycle. Both are ignored while CONTROL.loss_enable is clear. The loop returns
to gear 0 with the ring running. Where the integrator then stays at either
end of its range for 16 cycles, the entry of that N is cleared and a band
search of that N alone runs as in a cold start, with cal_busy set. It starts
from the band in use where the integrator sits at zero, and from band 0 where
it sits at the top. When the search and its trim restarts end, the loop
starts again from the new entry. A search that fails is not repeated until
the loop is disabled or a cold start runs.

**Failed calibration.** Where the top band still counts short of the target
by more than one band step, or the integrator reaches either end of its range
during the acquisition, or the acquisition does not reach the tracking gear
within 1024 cycles, the entry of that N is left invalid and cal_fail is set.
The calibration goes on with the next N. cal_fail stays set until the next
cold start begins.

### 3.3 Results of the logic bench

The logic bench (`signoff sim signoff/woltile.toml logic`) closes the loop
around a per-cycle model of the DCO, divider and TDC. The model follows the
transistor DCO at tt, with 64 bands from 2.46 to 8.60 GHz and a fine span of
7 %, and the TDC reads the time error modulo a reference period. In the
calibration cases its first time error is −70 ps at trim 0 and rises by 20 ps
a trim code, so every entry should hold trim 3. The figures of its run on the
final logic (TRACK_SHIFT at its reset value of 6) are given in the following
table.

| case | result |
|---|---|
| cold start of all eight N | 38.0 µs (15 202 reference cycles) |
| stored entries against N × 400 MHz | within 0.0129 %, each in the nearer bracketing band and at trim 3 |
| highest ring frequency during the cold start | 6.019 GHz (one band step above 6.0 GHz is 6.095 GHz) |
| relock from standby | 42.5 ns (17 cycles) after the ring fires |
| DVFS 15 → 8 and 8 → 15 | ring stopped for 2 periods, lock 47.5 ns (19 cycles) after the write, highest 6.012 GHz |
| 1 % frequency step in tracking | loss of lock 52 cycles after the step, relock 260 cycles after the loss |
| relock with entries 1 % stale | 275 ns (110 cycles) |
| relock with entries 3 % stale | 4.41 µs (1765 cycles), through a new band search |
| failed checks | 1 of 73 |
| CPU time | 106.8 s |

The failed check stays in the bench and is listed in
`tests/logic_misses.txt`. Entries 3 % stale relock only after a new band
search, because the time error then moves about 75 ps a cycle, and a
bang-bang TDC cannot tell a fast ring from a slow one once the error moves
more than about three Tres a cycle.

The gear sweep (`make gear-sweep`) starts the loop at every N from 8 to 15
with the fine step at 0.09 and 0.14 % a load, Tres at code 127 of 14 and
20 ps, and start errors of −100, −60, +60 and +100 ps, with 0.3 ps of jitter
a cycle. A case passes when the code changes sign at least twice in cycles 25
to 40, lock comes within 40 cycles, and lock holds through the gear steps and
2000 cycles (5 µs) of tracking. The results are given in the following table.
The reset value of TRACK_SHIFT was set to 6 from this sweep. The tracking
bench with injected noise must still confirm it.

| tracking shift | cases passed | fewest sign changes | latest lock | CPU time |
|---|---|---|---|---|
| 8 | 123 of 128 | 3 | cycle 18 | 383.5 s |
| 6 (reset value) | 128 of 128 | 3 | cycle 18 | 377.7 s |

The five misses at shift 8 all have the 0.14 % step with Tres at 14 ps. In
each, tracking lets the time error reach 28 to 52 ps and lock is lost once.

## Use

`make loop` runs the main job, the closed transistor loop at the typical corner
through `signoff sim`. `make -j2 loops` runs the same loop at N = 8 and 11 at
tt, ss and ff outside CI (six runs of 15 to 30 CPU minutes each) and writes
their figures to `doc/loops.rst`. The loop bench reads N from the environment
variable WOLTILE_LOOP_N and runs N = 15 when it is not set. `make test` passes the tests: the Tcl measurement
library's known-answer tests and the self-checking logic bench in Icarus.
`make benches` runs the block benches at one corner (`CORNER=tt` by default),
and `make signoff` runs the whole sign-off. `make gear-sweep` runs the gear
sweep of section 3.3 at `SHIFT=6`, the reset value, unless given another
tracking shift.

The project needs `signoff`, the sign-off command installed on the machine, to
judge its figures against the specification's rows. It also uses ngspice 45
with OSDI and d_cosim, Icarus Verilog, OpenVAF and Tcl 8.6 with tcllib. Only
SIGNOFF PASS, the last line of `signoff run signoff/woltile.toml`, is signed
off. Until then the run ends in SIGNOFF OPEN, with every open item listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | content |
|---|---|
| circuits | one subcircuit a file, and the top netlist `woltile.sp` |
| benches | Tcl command benches and their libraries |
| rtl, tb | logic and its self-checking bench |
| model | d_cosim wrapper of the logic, behavioural DCO, TDC and divider |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | Tcl tests, their cases and the logic bench's listed misses |
| doc | datasheet notes, design review and failure notes |
