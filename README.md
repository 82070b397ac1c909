# woltile

## 1. Design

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

## 2. Results

The rows of section 2.1, section 2.2 and the CPU figures of section 2.9 come
from a run of `.ci/run` on a clean clone of commit 7518b52 pinned to two
cores (`make results-table` writes the rows into `doc/results_table.rst`).
That run ended in SIGNOFF OPEN, with every row met but ring_fom_bound, which
`signoff/pending` lists, and with every planted fault caught. Section 2.3
comes from the clean-clone run of commit e4b60f2, section 3.3 from that of
commit b2dcf90, and the routed-logic figures of section 2.10 from that of
commit bdb8132. The tracking figures of section 2.7 come from the clean-clone
run of commit abd51c4. Section 2.4 comes from the CI run of commit 3eca033,
and sections 2.5, 2.6 and 2.8 from the runs they name. Each says whether it
comes from the schematic (transistor
netlists with estimated wire loads, no layout) or from the phase-domain
model. Nothing is drawn on ASAP7, so no figure comes
from an extracted layout. Rows that are not met or not built yet stand in
`signoff/pending`, which CI prints.

### 2.1 Rows of the specification

Each row is given at the three corners of the sign-off: tt (0.700 V, 25 °C),
ss (0.665 V, 105 °C) and ff (0.735 V, 0 °C). The DCO rows take the worse of
0 and 105 °C at each corner. Tres for the TDC rows is half the lo to hi
spacing of the arbiter thresholds at codes 0 and 127, and tres_monotonic is
the smallest step of the 128-code sweep of the delay-cell taps. The rows are
listed in the following table.

| row | limit | tt | ss | ff | source | bench |
|---|---|---|---|---|---|---|
| tuning_low | ≤ 3.2 GHz | 2.549 | 2.259 | 2.744 | schematic | dco |
| tuning_high | ≥ 6.0 GHz | 7.942 | 7.013 | 8.571 | schematic | dco |
| band_overlap | ≥ 25 % | 47.43 | 42.93 | 51.89 | schematic | dco |
| tres_low | ≤ 2 ps | 0.251 | 0.131 | 0.269 | schematic | tdc |
| tres_high | ≥ 12 ps | 19.36 | 20.32 | 19.54 | schematic | tdc |
| tres_monotonic | ≥ 0 ps | 0.140 | 0.148 | 0.095 | schematic | tdc |
| power | ≤ 30 mW | 5.03 mW | (3.75 mW) | (7.04 mW) | schematic | loop |
| lock_typical | locked | locked | | | schematic | loop |
| lock_corners | locked | locked | locked | locked | schematic | loop |
| model_agreement | ≤ 20 % | 16.56 | 2.98 | 6.44 | model against schematic | loop |
| relock | ≤ 150 ns | 57.5 | 57.5 | 57.5 | model | model |
| relock_stretch | ≤ 100 ns | 57.5 | 57.5 | 57.5 | model | model |
| dvfs_lock | ≤ 600 ns | 107.5 | 107.5 | 107.5 | model | model |
| dvfs_frequency | ≤ 0.1 % | 0.0011 | 0.0004 | 0.0005 | model | model |
| dvfs_overshoot | ≤ 1.02 | 1.0069 | 1.0066 | 1.0024 | model | model |
| logic_bench | 0 failures | 0 | | | logic bench | logic |
| logic_reset | 0 unknown outputs | 0 | | | logic bench | logic |
| tres_tracking | ≤ 15 % | 5.83 | 9.41 | 8.17 | model | tracking |
| centre_offset | ≤ 2.5 ps | 1.238 | 1.409 | 1.225 | schematic | tdc_mismatch |
| jitter, jitter_stretch | ≤ 5 ps, ≤ 4 ps | 0.362 | | | estimate from the schematic | jitter |
| ring_fom_bound (the project's own) | ≥ 0 dB | -1.01 (not met) | | | estimate from the schematic | jitter |
| setup_slack, hold_slack, route_violations | ≥ 0 ns, ≥ 0 ns, 0 | +0.057 ns, +0.006 ns, 0 | | | routed logic | flow |

The project's own rows restart_cycle (dco bench) and dvfs_ring_ratio (model
bench) are met in the same run, and with the frequency aid of section 3.2
every stale case of the logic bench relocks within 410 ns (section 3.3). The
project's own rows false_lock and ratio_lock (model bench, cycles locked on a
ring more than 0.25 % off and cycles locked for a ratio other than RATIO)
read 0 at tt in `signoff sim` on commit 689e6a2, and their other corners are
first judged in CI. The project's own rows tres_tracking_noisy and
lock_noisy (tracking bench, the noisy case of section 2.7 at −91.5 dBc/Hz)
read 1.19, 7.66 and 2.92 % and 0 unlocked cycles at tt, ss and ff in
`signoff sim` on commit 3561f5d.

### 2.2 Transistor loop

The loop bench runs the whole transistor deck (DCO, bias, TDC, divider and
output buffer with its 100 fF load) with the logic in d_cosim, at N = 15. It
starts from preset codes that its own open-loop runs choose at the corner,
with the start trim that gives a first time error of 60 to 100 ps. The band
and fine codes are found on the bias, DCO and output buffer alone, and the
start trim with the divider added, each with copies of the input stages of
the blocks left out as loads. Lock is judged on the first 38 reference
cycles after the ring fires: the lock detector is held over the last 16 of
them, |dt| stays within the Tres of code 127 on each (half the lo to hi
spacing at the arbiters, found in the same run), the code changes sign at
least twice among them, and the 16-cycle frequency lies within 0.1 % of
6.0 GHz. From the 40th cycle the reference edges come 1.5·Tres later, and the
run goes on for ten cycles of the response in lock. The loop bench of the
clean-clone run of `.ci/run` on commit 7518b52, pinned to two cores, gives the
figures of the following table.

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, fine code, start trim | 37, 36.76, 3 | 52, 32.74, 0 | 30, 31.50, 7 |
| first time error | +79.0 ps | +97.1 ps | +88.0 ps |
| lock declared after the ring fires | 56.25 ns | 56.25 ns | 56.25 ns |
| lock held over the last cycles | 17 | 17 | 17 |
| largest \|dt\| in the last 16 cycles, against the Tres bound | 7.67 / 19.36 ps | 4.60 / 20.32 ps | 8.18 / 19.54 ps |
| code sign changes in the last 16 cycles | 4 | 5 | 3 |
| 16-cycle frequency error | 0.0050 % | 0.0152 % | 0.0033 % |
| TDC centre in the loop, and in the threshold search | -0.10, +0.25 ps | -0.57, -0.07 ps | -0.19, +0.44 ps |
| approach to the first crossing (cycle), largest difference over the first error | 7, 4.03 % | 8, 2.67 % | 7, 2.66 % |
| step in lock, largest difference over the step | 29.0 ps, 16.56 % | 30.5 ps, 2.98 % | 29.3 ps, 6.44 % |
| supply power | 5.03 mW | 3.75 mW | 7.04 mW |
| CPU time, of which a reference cycle | 566 s, 10.1 s | 517 s, 9.2 s | 742 s, 13.1 s |
| preset search CPU time | 23.5 s | 18.5 s | 27.7 s |
| loop runs stopped and run again at a smaller step | 0 | 0 | 1 |

The power covers the DCO, bias, TDC, divider and output buffer, not the logic.
Model agreement runs the phase-domain model from the loop's own preset, first
time error, band gain and TDC thresholds, the thresholds moved to the centre
that the loop's own decisions give (the centre arbiter decides up to about
0.6 ps early in the loop, `signoff/pending`, `tdc_centre_in_loop`), with a breakpoint ahead
of each reference edge. It compares the approach from the first cycle to the
first crossing of zero (largest difference over the first time error) and
the response to the phase step over the ten cycles from it (largest
difference over the step). For the step the model's logic takes the
transistor logic's TDC decisions, read from the logic's own trace in the
transistor run, up to the cycle before the step, and its time error is set to
the transistor's there, so both loops meet the step in the same state; the
bench fails unless the two logics' integrator, fine word, gear, gear count
and lock are equal there. model_agreement is the larger of the two. The
known-answer tests of `tests/agreement.test` run the comparison on three
recorded transistor runs (`make agreement-records`) against models with a
known fault (the table below). The run ends in
the second gear, so the gear shifts are judged in the model and the logic
bench. The same loop at N = 8 and 11 at every corner runs outside CI with
`make loops`, whose results are in `doc/loops.rst`: all six lock, and the run at
N = 11, ff counts as failed only because its start trim reaches a first time
error of −47 ps, short of the 60 ps that the bench asks for. The lock
transient of the tt run is plotted in `doc/lock_transient.png` (`make
lock-plot`), and its approach and phase step against the model in
`doc/phase_step.png` (`make phase-step-plot`), both from the loop bench at tt
of the clean-clone run of 7518b52.

The known-answer tests give the scores in the following table, the larger of
approach and step in percent (`make test-tcl` at commit 3546eaf, on records of
the loop bench at tt made at commit 2974f27 by `make agreement-records`). A
wrong model must score over 20 % and a right one under it; the one miss is
listed in `tests/agreement_misses.txt` and in `signoff/pending`
(`agreement_tres_half_62ps`).

| model | 62.08 ps first error | 86.11 ps | 98.59 ps | must be |
|---|---|---|---|---|
| fitted | 15.22 | 13.11 | 14.43 | under 20 |
| DCO gain ×0.97 | 19.68 | 4.55 | 11.86 | under 20 |
| DCO gain ×1.03 | 10.76 | 10.78 | 16.99 | under 20 |
| centre 0.5 ps off | 15.22 | 13.11 | 14.43 | under 20 |
| DCO gain ×1.3 | 26.12 | 28.17 | 40.10 | over 20 |
| DCO gain ×0.75 | 52.39 | 26.04 | 30.11 | over 20 |
| Tres ×0.5 | 14.15 (listed miss) | 24.61 | 25.61 | over 20 |

The fitted model reads 10 to 15 % on the step because the transistor loop's
sigma-delta moves a cycle's time error by up to about 3 ps, while the
noiseless model takes the fine fraction itself, and because the model's band
line comes from open runs, whose ring runs about 0.01 % off the closed run's
at the same codes; the step half counts that drift over its ten cycles. The
run with a
62.08 ps first error ended at the 1.98 ps retry step, where the ring runs
0.085 % faster than at 3.3 ps, so the bench measures the model's band again
at that step (`doc/failures.rst`, note 2.9).

### 2.3 Phase-domain model

The model (`doc/model.rst`) takes its DCO band table, start and divider delays
and TDC thresholds from transistor runs of the blocks at the same corner in
the same bench run, and runs the logic itself in d_cosim. The model bench
injects no noise, so its figures are those of a noiseless loop. The tracking
bench (section 2.7) runs the same model with seeded noise. One run at each
corner calibrates all eight N, relocks from standby at N = 15, steps N from 15
to 8 and back, holds each N for 5 µs past the last gear shift, and repeats
relock and DVFS with stale entries and a ring scaled while it is stopped, a
late first edge, a ramp of the ring by −11 % at N = 15 through its band
restarts followed by a step to N = 8, a 1 % frequency step in tracking, and
steps of the ring 2 % slower and 2 % faster in tracking. Because the code
table follows the drift of the active N (section 3.2), a relock case scales
the ring while it is stopped, and the entries stay where the loop left them.
The figures without a row of their own, from the CI run of e4b60f2 named in
section 2 but for the rows of the 1 % and 2 % steps in gear 3, which come
from the model bench of the clean-clone run of `.ci/run` on commit 7518b52
on the present tracking rule, are given in the following table.

| figure | tt | ss | ff |
|---|---|---|---|
| cold start of all eight N | 36.2 µs | 47.3 µs | 31.9 µs |
| relock, first edge a quarter to one DCO period late | 57.5, 60, 67.5, 107.5 ns | 62.5, 80, 135, 142.5 ns | 57.5, 57.5, 57.5, 65 ns |
| relock with the ring 1 % fast and 3 % slow of its entries | 280, 357.5 ns | 285, 355 ns | 277.5, 365 ns |
| relock with the ring +3, −6, +6, −9 and +9 % off its entries, no search | 347.5, 545, 695, 480, 375 ns | 472.5, 157.5, 610, 250, 670 ns | 300, 130, 650, 325, 400 ns |
| DVFS 15 to 8 and back, the ring 1 % slower then 1 % faster | 282.5, 290 ns | 337.5, 310 ns | 277.5, 300 ns |
| DVFS 15 to 8 and back, the ring 3 % faster then 3 % slower | 500, 362.5 ns | 702.5, 362.5 ns | 647.5, 547.5 ns |
| DVFS steps after the ramp, the ring +6, −9, +9 and −6 % off, no search | 460, 530, 562.5, 517.5 ns | 1012.5, 302.5, 300, 302.5 ns | 577.5, 352.5, 477.5, 582.5 ns |
| ramp of −11 % at N = 15: band restarts, searches, unlocked cycles | 3, 0, 319 | 5, 0, 472 | 3, 0, 372 |
| then DVFS to N = 8: entry error, lock, search | +0.84 %, 297.5 ns, 0 | +0.55 %, 162.5 ns, 0 | +0.96 %, 302.5 ns, 0 |
| largest \|dt\| over 5 µs in gear 3, N = 8 and 15 | 2.72, 0.63 ps | 0.39, 0.82 ps | 19.70, 0.47 ps |
| 1 % step in gear 3: unlocked cycles, within 25 ps after | 158, 435 ns | 172, 450 ns | 150, 420 ns |
| 2 % slower in gear 3: unlocked cycles, within 25 ps after | 105, 265 ns | 101, 230 ns | 235, 572.5 ns |
| 2 % faster in gear 3: unlocked cycles, within 25 ps after | 122, 310 ns | 122, 315 ns | 108, 285 ns |
| cycles locked on a ring more than 0.25 % off | 0 | 0 | 0 |
| bench CPU time (block fit and model) | 335 s (238 + 94 s) | 364 s (263 + 97 s) | 329 s (233 + 93 s) |

The block fit now searches the TDC at code 127 alone, takes the divider
delays from N = 8 and 9 and stops each start run at its first edge. With it
the bench took 176.1, 191.8 and 183.5 CPU s at tt, ss and ff (block fit
76.2, 87.4 and 79.8 s; `signoff sim signoff/woltile.toml model` at commits
9fcef60 and 2b083ca, on a machine loaded to about twice its cores), with the
same relock and DVFS rows. Some figures of the table above moved with the
fit, among them the slowest DVFS step with stale entries at tt (605 to
932.5 ns) and the stale relocks by up to 43 ns; the table is not
rebuilt from those runs.

### 2.4 Block figures without a row

The figures below come from the block benches of the same CI run. They are
given in the following table.

| figure | tt | ss | ff |
|---|---|---|---|
| fine step at 6.0 GHz, 0 / 105 °C | 0.111 / 0.117 % | 0.103 / 0.110 % | 0.118 / 0.124 % |
| ring power at 6.0 GHz, 0 / 105 °C | 4.59 / 4.67 mW | 3.35 / 3.41 mW | 6.59 / 6.65 mW |
| start delay at trim 0, 0 / 105 °C | 116 / 132 ps | 142 / 159 ps | 99 / 113 ps |
| fastest cycle after a stop and band change, over the steady one | 1.0020 | 1.0013 | 1.0013 |
| TDC wrong decisions, fb 0.4 to 1.1 ns early and late | 0 | 0 | 0 |
| TDC power at 400 MHz | 0.017 mW | 0.015 mW | 0.021 mW |

The divider and output buffer carry no row, so `signoff run` does not run
their benches. Outside CI (`signoff sim signoff/woltile.toml divider`, tt)
the divider counts correctly up to 10 GHz, the top of its list, at N = 8 and
15, with its first edge on clock edge N and 97.3 ps from that edge to clk_fb.
The output buffer (`signoff sim signoff/woltile.toml clock_buffer`, tt) gives
a duty cycle of 50.4 % and draws 0.35 mW.

### 2.5 TDC thresholds and mismatch

The tdc bench finds the lo, mid, hi and flag thresholds at the arbiters by
bisection at six codes. Tres is half the lo to hi spacing, and the flag place
is the flag's distance from the centre in units of Tres, which the design
aims at 2.00 ± 0.10 over codes 8 to 127. The mismatch bench draws a threshold
offset for every transistor of the TDC from vt_sigma_fin/√nfin, for 32 fixed
seeds (mismatch_01 to mismatch_32), and searches the thresholds at code 22.
Both drive ref through the reference driver with the DCO's start flop on the
pin and fb through the divider's output stage with the logic's clk_fb input,
as the top level does, and give each threshold between the ports' crossings.
The figures of `signoff sim` of both benches at each corner at commit a6d8bca
are given in the following table.

| figure | tt | ss | ff |
|---|---|---|---|
| Tres at codes 0, 8, 22 | 0.2512, 1.4349, 3.5659 ps | 0.1308, 1.3966, 3.6226 ps | 0.2689, 1.5148, 3.6102 ps |
| Tres at codes 40, 64, 127 | 6.2919, 9.8949, 19.3586 ps | 6.5200, 10.3246, 20.3178 ps | 6.3622, 10.0045, 19.5432 ps |
| centre threshold | +0.2523 ps | −0.0709 ps | +0.4365 ps |
| largest \|flag place − 2\|, codes 8 to 127 | 0.0529 (code 8) | 0.2021 (code 8) | 0.0621 (code 8) |
| 20 to 80 % rise of ref and fb at the ports | 3.99, 4.78 ps | 5.28, 6.97 ps | 3.61, 3.25 ps |
| worst centre offset over 32 seeds (row centre_offset) | 1.2382 ps | 1.4090 ps | 1.2252 ps |
| worst lo, hi and flag deviation from place | 3.0669, 4.7200, 4.8240 ps | 4.7229, 6.3611, 7.1749 ps | 2.2907, 3.6534, 3.8392 ps |
| wrong decisions, fb 0.4 to 1.1 ns early and late | 0 | 0 | 0 |
| power at 400 MHz | 0.0173 mW | 0.0149 mW | 0.0212 mW |

The centre offset includes the nominal offset of the centre arbiter. The
centre follows the difference of the edges at the two ports, so the divider's
output stage brings fb to the TDC with about the reference's edge (datasheet,
sections 2.1 and 6.1). At code 8 the search measures a flag place to about
±0.09. The side arbiters move several times further than the centre, and
well beyond the Tres that tracking reaches, so the resolution loop needs an
arbiter trim, which the ports do not carry yet (`signoff/pending`,
`review2_flag_offset`).

### 2.6 Jitter

The jitter is an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The jitter bench runs the bias and DCO at the codes that give
6.0 GHz, takes the ring's impulse sensitivity from 54 charge kicks in one
transient and each device's noise from .noise at 24 frozen points of the
cycle (among them points beside every ring node crossing), and weights each
device by the sensitivity of its drain node less that of its source node.
The noise budget (`budget/`) closes the loop at the
tracking shift and integrates from 10 kHz to 200 MHz with Tres held at
1.5·σΔt. The method and its checks are described in `doc/jitter.rst`, and
`doc/phase_noise.png` plots the phase noise by source (made by
`doc/plots/plot_phase_noise.py` from the run of commit b191c48). The figures of
`signoff sim signoff/woltile.toml jitter --corner tt` at commit f44fc29, equal
to those of the run of commit b191c48 from which the model's noise sizes come,
are given in the following table.

| figure | tt |
|---|---|
| DCO phase noise at 1 MHz, 1/f² part | -97.31 dBc/Hz |
| flicker corner | 325 kHz |
| ring figure of merit, bound of 7.33·kT/P at 25 °C, margin | -166.21, -165.20, -1.01 dB |
| DCO in closed loop | 0.262 ps |
| sigma-delta pattern | 0.223 ps |
| reference (−150 dBc/Hz floor) | 0.072 ps |
| TDC quantization | 0.060 ps |
| bias and header | 0.038 ps |
| arbiters, delay cells and divider (kT/C estimate) | 0.035, 0.031 ps |
| total, rms (rows jitter and jitter_stretch) | 0.362 ps |
| σΔt and loop bandwidth | 0.470 ps, 10.9 MHz |
| bench CPU time (busy machine) | 140.9 s |

A ring's figure of merit cannot beat the 7.33·kT/P bound, so an estimate below
it has lost noise, and the project's row `ring_fom_bound` holds the margin to
0 dB. The estimate still lies 1.01 dB below the bound after three recorded
attempts (`signoff/pending`, `woltile:spec:ring_fom_bound`). A transient
with a seeded white current injected into one ring node (`make
jitter-check`) gives the timing-error growth that the budget predicts for
that current within 0.06 dB, and the white noise of each device group
injected into the nodes it reaches (`make jitter-group-check`) within
+0.47 dB for the ring devices and −0.05 dB for the band devices, but the
kit's devices are noisier than long-channel theory at full gate drive (γ of
1.5 to 2.1, design review of the woltile plan, section 4, finding 18), so the
bound for this kit lies higher and the lost noise, which that review puts at
2 to 3 dB, is not traced. The estimate puts the ring 9.3 dB below the
−88 dBc/Hz noise target of the plan and 5.8 dB below −91.5 dBc/Hz, the ring
bound at its power scaled by a channel-noise factor near 2 for the kit's
devices, so σΔt is near 0.47 ps rather than the 2.5 ps of the plan, and Tres
settles near codes 2 to 4. The jitter figures hold for this estimate alone.
Tracking and lock hold with the DCO noise raised to −91.5 dBc/Hz at every
corner (section 2.7).

### 2.7 Resolution tracking

The tracking bench runs the phase-domain model at N = 15 with seeded noise
drawn in the d_cosim logic from the sizes in `model/noise_sizes.tcl`, which
the budget generates from the jitter bench: DCO white and flicker FM and white
noise at the TDC input. The noise reaches the DCO as a per-cycle offset of the
fine word, which gives the TDC the same time error as noise added at its
input (`doc/model.rst`, section 5), and the noise decks put an analog
breakpoint 4 ps ahead of each reference edge, so that the TDC decides on the
time error at the edge. The TDC thresholds come from searches at six codes
(0, 2, 4, 8, 22 and 127) in the same run. The white case runs the budget's
spectrum for 52 windows of 2000 reference cycles from code 127, where the
acquisition gear of the resolution loop brings the code down in about 17
windows. The flicker case raises the flicker corner fourfold and starts from
the Tres code that the white case left, plus 4, as a start after calibration
keeps its Tres code, and runs 42 windows. The noisy case is the white case
with the DCO's 1/f² noise raised to −91.5 dBc/Hz at 1 MHz, from code 127. A
resolution window counts 2000 cycles of the tracking gear and pauses while
the gears are lower. Converged Tres is the mean of the last 32 windows. The
figures of `signoff sim signoff/woltile.toml tracking` at each corner,
commit 3561f5d (model, six cores shared by nine jobs), are given in the
following table, white / flicker / noisy.

| figure | tt | ss | ff |
|---|---|---|---|
| σΔt | 0.470 / 0.491 / 0.733 ps | 0.468 / 0.486 / 0.726 ps | 0.472 / 0.491 / 0.731 ps |
| converged Tres | 0.697 / 0.744 / 1.086 ps | 0.649 / 0.674 / 1.006 ps | 0.762 / 0.791 / 1.128 ps |
| mean Tres code | 3.00 / 3.31 / 5.56 | 3.03 / 3.19 / 5.34 | 3.19 / 3.38 / 5.59 |
| Tres error (rows tres_tracking and tres_tracking_noisy) | 1.15 / 0.99 / 1.19 % | 7.55 / 7.62 / 7.66 % | 7.58 / 7.26 / 2.92 % |
| start code, windows to converge | 127, 17 / 6, 4 / 127, 17 | 127, 17 / 6, 4 / 127, 17 | 127, 17 / 7, 5 / 127, 17 |
| windows clipped by the 3-bit counter | 11 / 5 / 9 | 13 / 7 / 7 | 12 / 5 / 8 |
| unlocked cycles after the first lock (row lock_noisy for noisy) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| gear steps back to gear 2 | 1 / 3 / 74 | 2 / 2 / 95 | 0 / 0 / 63 |
| falls to gear 0 with lock held | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| CPU a noisy reference cycle | 1.80 / 1.88 / 2.06 ms | 1.84 / 1.88 / 2.03 ms | 1.87 / 1.87 / 1.91 ms |
| flag offset of the worst mismatch seed | -4.733 ps | 6.953 ps | -3.486 ps |
| Tres error that offset implies, white | 334.6 % | 80.9 % | 253.6 % |
| bench CPU time (busy machine) | 770.7 s | 705.2 s | 693.5 s |

The noisy case's acquisition lands at code 0, as the white case's lands near
code 3, and the loop climbs back at 2 codes a window. The 10,000- and
20,000-cycle runs at tt took 24.9 and 47.1 CPU seconds, a ratio of 1.888,
2.22 ms for each added cycle, and the tracking shift stays at its reset
value of 6. The flag offsets of the mismatch seeds are not trimmed, so the
last row but one gives the error that a die with the worst seed would reach.
Outside CI the former bench at tt gave a white-case error of 81 % at shift 4,
48 % at shift 5 and 12.7 % at shift 8 (108 windows, so the mean began before
convergence at shifts 4 to 6); shift 8 as the reset value let a DVFS step to
N = 8 drift into a loss of lock in the model bench (`doc/failures.rst`, note
2.4).

Tracking and lock hold up to −91.5 dBc/Hz at every corner. `make
tracking-noisy` runs the noisy case at −88 dBc/Hz, the noise target of the
plan, outside CI. Its figures at commit 3561f5d (model) are given in the
following table.

| figure, noisy case at −88 dBc/Hz | tt | ss | ff |
|---|---|---|---|
| σΔt | 1.135 ps | 1.128 ps | 1.094 ps |
| converged Tres, mean Tres code | 1.905 ps, 11.03 | 1.884 ps, 10.97 | 1.715 ps, 9.44 |
| Tres error | 11.91 % | 11.36 % | 4.48 % |
| unlocked cycles after the first lock | 0 | 0 | 0 |
| gear steps back to gear 2, falls to gear 0 | 213, 0 | 215, 0 | 163, 0 |

### 2.8 Wire loads, crossings and drift at fixed codes

`make -j3 wire-study` runs every block bench at every corner, and the
transistor loop at tt, with wire_cap at 0.15 fF and at 0.3 fF, and writes
`doc/wire_study.rst`. No row moves to the wrong side of its limit at 0.3 fF.
The largest moves are the divider latency (+15 to +30 ps), the DCO start delay
(+6 to +11 ps) and the TDC base delay (+3 to +5 ps). The loop at tt then takes
start trim 1 instead of 4 and still locks, with model agreement moving from
5.83 to 6.32 %. At ss the tdc bench counts one wrong flag decision at code 127,
because the flag settles just after the bench reads it (`signoff/pending`,
`wire_tdc_flag_ss`). `make -j3 crossings` runs each block's bench at ss, 0 °C
and 0.665 V, at ff, 105 °C and 0.665 V, and with the passives of the opposite
corner, and writes `doc/crossings.rst`. Every block works and meets its rows
there.

The dco bench holds the codes that give 6.0 GHz and runs them at 0.665, 0.700
and 0.735 V and at the other temperature end. A stored entry drifts by 0.74 to
1.03 % for each 1 % of supply and by −1015 to −1150 ppm/°C, against a fine
span of 6.5 to 7.9 %, so from the middle of the fine range it holds over 3.2 to
5.3 % of supply or 32 to 37 °C (runs of `make wire-study` at 0.15 fF, commit
dd29b43). A regulated or compensated ring supply is not built.

### 2.9 CPU time

Each bench prints its CPU time, and `make cpu-table`, which `.ci/run` runs
after the sign-off, adds up the `cpu_s` of every bench and fault of a sign-off
run and compares each with its budget in `doc/cpu_budget.txt`. The budget rows
add up to 10,530 s against a limit of 11,000 s, which lets a machine of two
cores finish the whole `.ci/run` within 100 minutes and so within CI's 120.
The table fails on a log without its CPU
time, on a bench whose time-out is less than twice the CPU of its slowest
run, and on a total over the limit, unless `signoff/pending` lists the
problem. The budget holds the flow and its layout fault at the 600 s asked of
the flow, the tracking bench at the 720 s a corner asked of it, and the loop
bench at 480 s a corner, a target it does not meet yet. No run is kept for
another run or bench: the planted model fault runs the transistor loop again
in its copy of the project, at the cost of the spec phase's loop bench. The
logic fault runs the lock cases of the logic bench (`make test-rtl
LOGIC_GROUPS=a`, about 25 CPU s), which fail on its added cycle of latency. The
figures of the clean-clone run of `.ci/run` on commit 7518b52, pinned to two
cores (`taskset -c 0,1`), are given in the following table in CPU seconds
(`make cpu-table` in that run).

| run | runs | budget a run | CPU, all runs | slowest run | time-out |
|---|---|---|---|---|---|
| dco (tt, ss, ff at 0 and 105 °C) | 6 | 140 | 653.8 | 116.8 | 1200 |
| tdc | 3 | 180 | 550.9 | 207.2 | 600 |
| tdc_mismatch (32 seeds) | 3 | 300 | 747.0 | 262.1 | 720 |
| jitter | 1 | 150 | 102.1 | 102.1 | 600 |
| model | 3 | 160 | 315.7 | 111.5 | 900 |
| tracking | 3 | 720 | 2082.1 | 716.1 | 2700 |
| loop | 3 | 480 | 1825.1 | 742.4 | 2700 |
| logic | 1 | 300 | 305.8 | 305.8 | 900 |
| flow (4 threads) | 1 | 600 | 1408.5 | 1408.5 | 2400 |
| fault_circuit_model (model bench) | 3 | 160 | 338.6 | 121.7 | 900 |
| fault_circuit (tdc bench) | 3 | 180 | 504.0 | 177.5 | 600 |
| fault_model_tres (loop bench, transistor runs rerun) | 3 | 480 | 1884.7 | 755.0 | 2700 |
| fault_layout (flow bench) | 1 | 600 | 718.2 | 718.2 | 2400 |
| fault_logic and its clean run | 2 | 30 | 31.5 | 16.4 |  |
| total | | 10,530 | 11,468.0 | | |

The whole `.ci/run` took 6712 s (112 min) of wall time, over the 100 minutes
asked and inside CI's 120; the spec check took 4036 s and the faults 2334 s.
The limit of 11,000 CPU s is not met (`signoff/pending`, `cpu_budget_total`),
and the flow's time-out is less than twice its CPU (`cpu_timeout_headroom`).
The tracking (2082.1 s), model fault's loop (1884.7 s), loop (1825.1 s) and
flow (1408.5 s) take most of it (`tracking_cpu`, `flow_cpu`).

In the clean-clone run of `.ci/run` on commit 3c2534a, pinned to two cores
(`taskset -c 0,1`), with the acquisition gear, the smaller logic and the
cheaper benches, the spec phase's benches took the CPU seconds of the
following table (from the `cpu_s` that each printed). Its build and tests
took about 10 minutes.

| bench | tt | ss | ff | all runs | budget |
|---|---|---|---|---|---|
| dco, 0 and 105 °C | 136.7, 150.4 | 153.4, 145.2 | 152.5, 138.7 | 876.9 | 840 |
| tdc | 183.1 | 173.0 | 194.5 | 550.6 | 540 |
| tdc_mismatch | 246.4 | 274.4 | 253.0 | 773.8 | 900 |
| jitter | 119.5 | | | 119.5 | 150 |
| model | 126.0 | 128.4 | 138.0 | 392.4 | 480 |
| tracking | 733.3 | 665.6 | 650.9 | 2049.8 | 2160 |
| loop | 624.3 | 596.3 | 982.5 | 2203.1 | 1440 |
| logic | 333.8 | | | 333.8 | 300 |
| flow (4 threads) | 1888.5 | | | 1888.5 | 600 |
| total | | | | 9188.4 | 7410 |

The faults of that run took 133.7, 138.7 and 117.7 s (model fault), 181.1,
196.2 and 197.7 s (circuit fault on the tdc bench), 19.0 and 18.8 s (logic
fault and its clean run), and the model fault's loop bench 698.6 s at ss,
where it was caught at 22.27 %, and the layout fault 1122.2 s (1,623 route
violations). With the spec phase alone at 9188.4 s the
whole run stays over the 11,000 s limit (`cpu_budget_total`); the loop,
whose ff corner still runs at the 1.98 ps retry step, and the flow take
most of the excess.

### 2.10 Routed logic

woltile_ctrl goes through the stock ASAP7 OpenROAD flow on the LVT cells
(`flow/`), at 400 MHz with clk_fb and clk_sd as clocks of their own, timed at
the slow and fast Liberty corners with a 5 % derate. Routing is capped at M5,
the detailed router reuses the pin access of global routing, and every cell
is placed with one free site beside it (`doc/failures.rst`, note 4.3). The
AO and OA cells whose adjacent input pins share three M2 tracks are left out
(note 4.6). The figures of `signoff sim signoff/woltile.toml flow` at commit
d4973ab, on a machine running two other benches, are given in the following
table.

| figure | slow corner | fast corner |
|---|---|---|
| setup slack | +57.0 ps | +338.6 ps |
| hold slack | +36.6 ps | +7.5 ps |
| power at 400 MHz, default activity | 5.33 mW | 8.09 mW |
| route violations | 0 | |

The flow took 2430.9 CPU s on 4 threads, 1977 s of them in the detailed
router's passes, against 600 CPU s asked (`signoff/pending`, `flow_cpu`). The
logic synthesised to 9,539 cells (1287.0 µm²), and the routed block takes
3644.8 µm² with its fill cells (33,595 cells). Its power is still two and a
half to four times the 2 mW that the plan budgets for the logic
(`review4_logic_size`). `doc/routed_logic.png` is still drawn from the flow
files of commit 1d6b0bd. The fault `fault_layout` stops the detailed
router after its first pass, which left 1,879 violations in a run of commit
e33e3c8 that the route_violations row catches. The analog blocks are estimated at 3286 µm² from their devices
(`doc/area.rst`), and the datasheet (`doc/datasheet.rst`) gives area and power
together.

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

The fields of TABLE_ENTRY read 0 while the entry's valid bit is clear,
because the stored codes have no reset. A write is illegal when it goes to a
read-only register, when it sets calibrate while a calibration runs, while
the loop is not enabled or together with standby, and when it goes to RATIO
while a calibration runs. An illegal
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

**Drift of the active N.** The sequencer keeps the codes that the active N
started from after its entry was last shifted, and the drift of the codes
last held in lock from them, in sixteenths of a fine load, with a band worth
about 180 / N loads of the active N. Band restarts and band searches of that
N replace its entry but not its start codes, so the drift survives them. The
held codes and the drift follow the codes held in lock and also the codes of
every band restart and search result of that N. At standby and at a DVFS
step the active entry takes the held codes, the drift is added to every other valid entry, and each entry is
brought back inside 16 to 48 loads one band a cycle with its own band step,
the new N's entry first.

**Standby and relock.** Setting CONTROL.standby shifts the table by the
drift, then stops the ring low and drops lock, while the code table and the
Tres code are kept. Clearing it starts the loop again from the entry of the
N in RATIO. A standby set during a calibration or a band search takes effect
when it ends. A band restart that was decided but not started is dropped at
standby and at disable.

**DVFS step.** A write to RATIO that changes N is taken once the loop at the
old N has held lock for 16 cycles after the write with a code sum within
LOCK_THRESHOLD and no slip over them, so that a supply step just before the write cannot fire the new N
from a stale drift; a loop that does not lock again within 1024 cycles takes
the step regardless. The step shifts the table by the drift with the ring
still at the old N, which takes about four cycles, and then lowers dco_arm. dco_arm rises again one cycle later with the
band, integrator, start trim and ratio of the new N, and the ring fires on
the following edge, so the output is held low for two reference periods less
the stop delay of the ring. The gears restart from gear 0.

**Lock at the pins.** The locked pin and STATUS.locked read high only while
the ratio in use equals RATIO, so lock falls on the edge that takes a write
that changes N, and the first high read after it belongs to the new N.

**Lock and loss of lock.** Lock needs two sign changes and a code sum within
LOCK_THRESHOLD over 16 cycles, and one feedback edge in every one of those
cycles, counted on the falling clk_ref edge. A cycle with no fb edge or two
is a slip, which drops lock in every gear. Lock is also lost when the code
sum over 256 cycles exceeds LOSS_THRESHOLD, a rule ignored while
CONTROL.loss_enable is clear. The loop returns to gear 0 with the ring
running.

**Ride-through.** A run of 16 outer codes (±3) of one sign in gear 1 or 2
sends the loop back to gear 0 with lock held, and it stays there until the
code changes sign. In gear 3 a run of 10 such codes steps the loop back to
gear 2, and only a run that goes on for 9 more codes there sends it to
gear 0, because the phase noise of a ring near the ring bound makes runs of
about ten outer codes in tracking that gear 2 ends within a few cycles. A
true frequency step in tracking therefore waits 19 cycles before gear 0,
and the phase slips first: a 1 % step at N = 15 loses lock at every corner
and relocks, with 158, 172 and 150 unlocked cycles and |dt| back within
25 ps 435, 450 and 420 ns after the step at tt, ss and ff (model bench of
the clean-clone run of `.ci/run` on commit 7518b52).

**Resolution loop.** The flags are counted over windows of 2000 cycles of
the tracking gear. A window pauses while the gears are lower and carries on
when tracking returns, and the first window after a start is held, so gears
that step back often cannot freeze a Tres code that saturates the TDC.

**Frequency aid.** While lock is not held, each slip moves the integrator by
896 / Δ fine loads toward the target, Δ being the cycles since the last slip
the same way (twice the cycles since the start for the first one). Where
that step would leave the fine range, or the integrator rests at either end
of it for 16 cycles, the ring is stopped for one cycle and started again up
to seven bands away (one band for a rail), with the integrator moved by
about 180 / N loads a band. A band search of that N alone, with cal_busy
set and the entry cleared, runs where more than seven bands would be needed
or where lock has not come within 1024 cycles of a start. It starts from the
band in use where the ring is too slow and 16 bands lower where it is too
fast. When the search and its trim restarts end, the loop starts again from
the new entry. A search that fails is not repeated until the loop is
disabled or a cold start runs.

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
| cold start of all eight N | 38.1 µs (15 223 reference cycles) |
| stored entries against N × 400 MHz | within 0.0068 %, each in the nearer bracketing band and at trim 3 |
| highest ring frequency during the cold start | 6.019 GHz (one band step above 6.0 GHz is 6.095 GHz) |
| relock from standby | 50 ns (20 cycles) after the ring fires |
| DVFS 15 → 8 and 8 → 15 | ring stopped for 2 periods, lock 65 ns (26 cycles) after the write, highest 6.012 GHz |
| +1 and −1 % frequency step in tracking | no unlocked cycle |
| +2 and −2 % frequency step in tracking | 159 and 205 unlocked cycles, settled 475 and 582.5 ns after the step |
| relock with entries +1, −3 and +3 % stale | 280, 332.5 and 362.5 ns, no band search |
| relock with entries −6, +6, −9 and +9 % stale | 340, 742.5, 287.5 and 287.5 ns, no band search |
| ring ramped −11 % at N = 15, then DVFS to N = 8 | entry of N = 8 0.12 % off after the shift, lock 75 ns after the write, no band search |
| DVFS with the new entry +6, −6, −9 and +9 % stale | 622.5, 382.5, 327.5 and 477.5 ns, no band search |
| −11 % step with a forced re-search of N = 15, then DVFS to N = 8 | entry 0.02 % off, lock 75 ns after the write, no band search |
| cycles locked on a ring more than 0.25 % off, every case | 0 |
| failed checks | 0 of 121 |
| CPU time | 253.9 s |

The run is the logic bench of the clean-clone run of `.ci/run` on commit
b2dcf90. The stale relock cases restart the ring from an entry that the
case has made stale by scaling the model ring, and put the scale back in
standby afterwards. The DVFS cases scale the ring while it is stopped.

The sequencing cases (r) to (t) run standby, disable and RATIO writes on
edges where the sequencer is busy. Their figures, from a run of the logic
bench (`vvp` of `make test-rtl`) on commit 689e6a2, are given in the
following table. In that run DVFS 15 → 8 and 8 → 15 locked 43 cycles
(107.5 ns) after the write, the 16-cycle wait of the ratio step included,
177 checks passed, no cycle was locked for a ratio other than RATIO, and the
bench took 250.4 CPU s beside one model bench.

| case | result |
|---|---|
| ring 5 % slow at N = 15, HOLD_LOOP one edge before, on and one edge after the band-restart edge, RATIO = 8 in standby | N = 8 fires 0.32, 0.25 and 0.23 % slow and locks 36, 32 and 30 cycles after the ring fires |
| the same with disable on the restart edge | N = 8 fires 4.90 % slow (the table is not shifted at disable) and locks after 202 cycles |
| ring −8 % at N = 15, HOLD_LOOP early, midway and late in a forced re-search | entry after standby equal to the search result, relock 20 cycles after the ring fires in each |
| ring +4.5 % at N = 8, RATIO = 15 written 1, 40 and 120 cycles after the step and on a band-restart edge | lock 143, 101, 43 and 83 cycles after the write, highest 6.0225 GHz |
| ring −4.5 % at N = 8, the same writes | lock 144, 104, 51 and 87 cycles after the write, highest 6.0175 GHz |

The acquisition cases (u) run the resolution loop from a cold start at code
127 on a model whose flag rate settles near code 16. Their figures, from
`make test-rtl` on commit 16966cb (187 checks passed), are given in the
following table.

| case | result |
|---|---|
| steps from code 127 | held for the first window, then 3, 6 and 12 codes (127, 124, 118, 106) |
| end of acquisition | window 13, the first with more than 3 flags |
| settled code | within 2 codes in window 14 (limit 16), lowest code 10 against a mean of 16.0 |
| gear fall during acquisition | the open window pauses and closes 2290 cycles after the one before, at a scale of 4 (commit 3561f5d) |
| restart from code 100, and from code 127 | the normal loop alone, and acquisition again from a scale of 2 |

Cases (v) start tracking at Tres code 0 on the bench's model with a walk of
0.33 ps a cycle (−88 dBc/Hz at 1 MHz) and of 0.5 ps (−84.4 dBc/Hz), where
nearly every code is outer. In the bench's full run on commit 3561f5d Tres
reached code 8 and 6 after 12,000 cycles with no unlocked cycle, the gears
stepped back to gear 2 8 and 36 times, and they never fell to gear 0. Over
eight seeds of the walk in runs of group (v) alone, the walk of 0.5 ps fell
to gear 0 in one. On the logic before the pause of the windows and the step
back to gear 2, Tres stayed at code 0 to 2 and the gears fell to gear 0 9 to
15 and 26 to 40 times, over six seeds.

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

## 4. Use

`make loop` runs the main job, the closed transistor loop at the typical corner
through `signoff sim`. `make -j2 loops` runs the same loop at N = 8 and 11 at
tt, ss and ff outside CI (six runs of 15 to 30 CPU minutes each) and writes
their figures to `doc/loops.rst`. The loop bench reads N from the environment
variable WOLTILE_LOOP_N and runs N = 15 when it is not set. `make model`
and `make tracking` run the phase-domain model bench and the tracking bench at
one corner. `make test` passes the tests: the Tcl measurement library's
known-answer tests, the self-checking logic bench in Icarus against its
listed misses, and the noise budget's pytest cases. `make tracking-noisy`
runs the tracking bench with its noisy case at `NOISY_DBC` (−88 dBc/Hz by
default) and `make ring-noise` the logic on a per-cycle ring with a seeded
walk of `WALK` ps a reference cycle, both outside CI. `make budget` runs the
jitter bench at tt, after which `make noise-sizes` regenerates
`model/noise_sizes.tcl` and `make phase-noise-plot` the phase-noise plot.
`make -j3 wire-study` and `make -j3 crossings` run the wire-load study and
the corner crossings outside CI (about 2.5 and 1 CPU hours).
`make flow` runs the flow of the logic in `build/flow` and `make routed-plot`
draws `doc/routed_logic.png` from it. `make area` writes the area estimate,
`make -j3 tuning` and `make tuning-plot` the tuning curves, and
`make results-table` the results table of the datasheet from a whole sign-off
run folder. `make cpu-table` compares the CPU time of every bench and fault
of a whole sign-off run folder with `doc/cpu_budget.txt` (section 2.9), and
`make jitter-check` injects a seeded white current into the ring to check the
noise budget end to end (three runs of 5 to 7 CPU minutes, outside CI).
`doc/datasheet.rst` is the datasheet.
`make benches` runs the block benches at one corner (`CORNER=tt` by default),
and `make signoff` runs the whole sign-off. `make gear-sweep` runs the gear
sweep of section 3.3 at `SHIFT=6`, the reset value, unless given another
tracking shift.

The project needs `signoff`, the sign-off command installed on the machine, to
judge its figures against the specification's rows. It also uses ngspice 45
with OSDI and d_cosim, Icarus Verilog, OpenVAF, Tcl 8.6 with tcllib,
OpenROAD-flow-scripts with its ASAP7 platform in `$FLOW_HOME` for the logic,
and Python 3 with NumPy and pytest for the noise budget (matplotlib and
KLayout's module for the plots). Only
SIGNOFF PASS, the last line of `signoff run signoff/woltile.toml`, is signed
off. Until then the run ends in SIGNOFF OPEN, with every open item listed in
`signoff/pending`, which CI prints.

## 5. Layout of the repository

| folder | content |
|---|---|
| circuits | one subcircuit a file, and the top netlist `woltile.sp` |
| benches | Tcl command benches and their libraries |
| rtl, tb | logic and its self-checking bench |
| budget | noise budget in Python and its pytest cases |
| model | phase-domain DCO and the d_cosim wrappers of the logic, behavioural DCO, TDC and divider |
| flow | ORFS configuration, SDC and the flow bench of the logic |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | Tcl tests, their cases, the logic bench's listed misses and the fault patches |
| doc | datasheet, model description, jitter estimate, loops at N = 8 and 11, wire-load study, corner crossings, area estimate, design review, failure notes and plots |
