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

RESULTS_TABLE

## Use

`make loop` runs the main job, the closed transistor loop at the typical corner
through `signoff sim`. `make test` passes the tests: the Tcl measurement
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
