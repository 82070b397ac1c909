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
   | loop_filter (PI, staged gears)  lock_detect  resolution_loop  registers  sigma_delta       |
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

The other rows of the specification (relock, DVFS, resolution tracking,
centre offset, jitter, model agreement, the logic bench and the flow) wait
for parts that are not built yet, as `signoff/pending` lists.

## Use

`make loop` runs the main job, the closed transistor loop at the typical corner
through `signoff sim`. `make -j2 loops` runs the same loop at N = 8 and 11 at
tt, ss and ff outside CI (six runs of 15 to 30 CPU minutes each) and writes
their figures to `doc/loops.rst`. The loop bench reads N from the environment
variable WOLTILE_LOOP_N and runs N = 15 when it is not set. `make test` passes the tests: the Tcl measurement
library's known-answer tests and the self-checking logic bench in Icarus.
`make benches` runs the block benches at one corner (`CORNER=tt` by default),
and `make signoff` runs the whole sign-off.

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
