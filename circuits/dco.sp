* ==============================================================================
* dco.sp  three-stage ring oscillator with band and fine control
* ==============================================================================

.subckt dco vdd vss vbp ref arm trim0 trim1 trim2
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ dither osc run

* ------------------------------------------------------------------------------
* Supply header
* ------------------------------------------------------------------------------
* The bias holds the header in triode, so the ring is only lightly starved.
* At 6 GHz and tt it drops 24 to 28 mV over 0 to 105 C (header_drop_mv of
* the dco bench, commit 5867815).
Nheader    vring     vbp       vdd       vdd   pmos_lvt  l=20n   nfin=3750     $ 1:1875 mirror of the bias diode
Cdecap     vring     vss       {20p*cap_scale}                                 $ holds vring against the ring current
Cw_vring   vring     vss       {wire_cap}

* ------------------------------------------------------------------------------
* Band enables
* ------------------------------------------------------------------------------
* Each inverter is scaled with the switch gates of its bit in the three stages.
Nbandn0    bandb0    band0     vss       vss   nmos_lvt  l=20n   nfin=2
Nbandp0    bandb0    band0     vdd       vdd   pmos_lvt  l=20n   nfin=2
Cw_bandb0  bandb0    vss       {wire_cap}
Nbandn1    bandb1    band1     vss       vss   nmos_lvt  l=20n   nfin=2
Nbandp1    bandb1    band1     vdd       vdd   pmos_lvt  l=20n   nfin=2
Cw_bandb1  bandb1    vss       {wire_cap}
Nbandn2    bandb2    band2     vss       vss   nmos_lvt  l=20n   nfin=4
Nbandp2    bandb2    band2     vdd       vdd   pmos_lvt  l=20n   nfin=4
Cw_bandb2  bandb2    vss       {wire_cap}
Nbandn3    bandb3    band3     vss       vss   nmos_lvt  l=20n   nfin=8
Nbandp3    bandb3    band3     vdd       vdd   pmos_lvt  l=20n   nfin=8
Cw_bandb3  bandb3    vss       {wire_cap}
Nbandn4    bandb4    band4     vss       vss   nmos_lvt  l=20n   nfin=16
Nbandp4    bandb4    band4     vdd       vdd   pmos_lvt  l=20n   nfin=16
Cw_bandb4  bandb4    vss       {wire_cap}
Nbandn5    bandb5    band5     vss       vss   nmos_lvt  l=20n   nfin=32
Nbandp5    bandb5    band5     vdd       vdd   pmos_lvt  l=20n   nfin=32
Cw_bandb5  bandb5    vss       {wire_cap}

* ------------------------------------------------------------------------------
* Stage 1, gated by run
* ------------------------------------------------------------------------------
* The gate switch cuts every pull-up of this stage, so the ring stops with
* ring1 low. It opens after ring1 has risen, before ring3 falls again.
Ngate      vgate     run_n     vring     vdd   pmos_lvt  l=20n   nfin=1200     $ 1.5x the 816 pull-up fins it carries
Cw_vgate   vgate     vss       {wire_cap}
Nkeep      ring1     run_n     vss       vss   nmos_lvt  l=40n   nfin=2        $ holds ring1 low while stopped

* Core inverters. 186 fins keep band 0 overlap above the design target at
* ss and 0 C (woltile design failures, 1.15).
Ncoren1    ring1     ring3     vss       vss   nmos_lvt  l=40n   nfin=186      $ 2x Lmin against flicker
Ncorep1    ring1     ring3     vgate     vdd   pmos_lvt  l=40n   nfin=186      $ 2x Lmin against flicker

* Band drivers, weights 1 to 32. Inputs run at twice the minimum length
* against flicker, as the core, and the switches at the minimum to keep
* their series drop small.
Nswp1_0    up1_0     bandb0    vgate     vdd   pmos_lvt  l=20n   nfin=15       $ 1.5x the input
Ninp1_0    ring1     ring3     up1_0     vdd   pmos_lvt  l=40n   nfin=10       $ unit, sets the band step
Ninn1_0    ring1     ring3     dn1_0     vss   nmos_lvt  l=40n   nfin=10       $ unit, sets the band step
Nswn1_0    dn1_0     band0     vss       vss   nmos_lvt  l=20n   nfin=15       $ 1.5x the input
Cw_up1_0   up1_0     vss       {wire_cap}
Cw_dn1_0   dn1_0     vss       {wire_cap}
Nswp1_1    up1_1     bandb1    vgate     vdd   pmos_lvt  l=20n   nfin=30
Ninp1_1    ring1     ring3     up1_1     vdd   pmos_lvt  l=40n   nfin=20
Ninn1_1    ring1     ring3     dn1_1     vss   nmos_lvt  l=40n   nfin=20
Nswn1_1    dn1_1     band1     vss       vss   nmos_lvt  l=20n   nfin=30
Cw_up1_1   up1_1     vss       {wire_cap}
Cw_dn1_1   dn1_1     vss       {wire_cap}
Nswp1_2    up1_2     bandb2    vgate     vdd   pmos_lvt  l=20n   nfin=60
Ninp1_2    ring1     ring3     up1_2     vdd   pmos_lvt  l=40n   nfin=40
Ninn1_2    ring1     ring3     dn1_2     vss   nmos_lvt  l=40n   nfin=40
Nswn1_2    dn1_2     band2     vss       vss   nmos_lvt  l=20n   nfin=60
Cw_up1_2   up1_2     vss       {wire_cap}
Cw_dn1_2   dn1_2     vss       {wire_cap}
Nswp1_3    up1_3     bandb3    vgate     vdd   pmos_lvt  l=20n   nfin=120
Ninp1_3    ring1     ring3     up1_3     vdd   pmos_lvt  l=40n   nfin=80
Ninn1_3    ring1     ring3     dn1_3     vss   nmos_lvt  l=40n   nfin=80
Nswn1_3    dn1_3     band3     vss       vss   nmos_lvt  l=20n   nfin=120
Cw_up1_3   up1_3     vss       {wire_cap}
Cw_dn1_3   dn1_3     vss       {wire_cap}
Nswp1_4    up1_4     bandb4    vgate     vdd   pmos_lvt  l=20n   nfin=240
Ninp1_4    ring1     ring3     up1_4     vdd   pmos_lvt  l=40n   nfin=160
Ninn1_4    ring1     ring3     dn1_4     vss   nmos_lvt  l=40n   nfin=160
Nswn1_4    dn1_4     band4     vss       vss   nmos_lvt  l=20n   nfin=240
Cw_up1_4   up1_4     vss       {wire_cap}
Cw_dn1_4   dn1_4     vss       {wire_cap}
Nswp1_5    up1_5     bandb5    vgate     vdd   pmos_lvt  l=20n   nfin=480
Ninp1_5    ring1     ring3     up1_5     vdd   pmos_lvt  l=40n   nfin=320
Ninn1_5    ring1     ring3     dn1_5     vss   nmos_lvt  l=40n   nfin=320
Nswn1_5    dn1_5     band5     vss       vss   nmos_lvt  l=20n   nfin=480
Cw_up1_5   up1_5     vss       {wire_cap}
Cw_dn1_5   dn1_5     vss       {wire_cap}

* Node load. MOS capacitors stay at 60 nm or less, because longer ones
* stalled the solver (woltile design failures, 1.10).
Nload1     vss       ring1     vss       vss   nmos_lvt  l=60n   nfin=4500     $ noise sets the node capacitance
Cw_ring1   ring1     vss       {wire_cap}

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* core inverters
Ncoren2    ring2     ring1     vss       vss   nmos_lvt  l=40n   nfin=186
Ncorep2    ring2     ring1     vring     vdd   pmos_lvt  l=40n   nfin=186

* band drivers, sized as in stage 1
Nswp2_0    up2_0     bandb0    vring     vdd   pmos_lvt  l=20n   nfin=15
Ninp2_0    ring2     ring1     up2_0     vdd   pmos_lvt  l=40n   nfin=10
Ninn2_0    ring2     ring1     dn2_0     vss   nmos_lvt  l=40n   nfin=10
Nswn2_0    dn2_0     band0     vss       vss   nmos_lvt  l=20n   nfin=15
Cw_up2_0   up2_0     vss       {wire_cap}
Cw_dn2_0   dn2_0     vss       {wire_cap}
Nswp2_1    up2_1     bandb1    vring     vdd   pmos_lvt  l=20n   nfin=30
Ninp2_1    ring2     ring1     up2_1     vdd   pmos_lvt  l=40n   nfin=20
Ninn2_1    ring2     ring1     dn2_1     vss   nmos_lvt  l=40n   nfin=20
Nswn2_1    dn2_1     band1     vss       vss   nmos_lvt  l=20n   nfin=30
Cw_up2_1   up2_1     vss       {wire_cap}
Cw_dn2_1   dn2_1     vss       {wire_cap}
Nswp2_2    up2_2     bandb2    vring     vdd   pmos_lvt  l=20n   nfin=60
Ninp2_2    ring2     ring1     up2_2     vdd   pmos_lvt  l=40n   nfin=40
Ninn2_2    ring2     ring1     dn2_2     vss   nmos_lvt  l=40n   nfin=40
Nswn2_2    dn2_2     band2     vss       vss   nmos_lvt  l=20n   nfin=60
Cw_up2_2   up2_2     vss       {wire_cap}
Cw_dn2_2   dn2_2     vss       {wire_cap}
Nswp2_3    up2_3     bandb3    vring     vdd   pmos_lvt  l=20n   nfin=120
Ninp2_3    ring2     ring1     up2_3     vdd   pmos_lvt  l=40n   nfin=80
Ninn2_3    ring2     ring1     dn2_3     vss   nmos_lvt  l=40n   nfin=80
Nswn2_3    dn2_3     band3     vss       vss   nmos_lvt  l=20n   nfin=120
Cw_up2_3   up2_3     vss       {wire_cap}
Cw_dn2_3   dn2_3     vss       {wire_cap}
Nswp2_4    up2_4     bandb4    vring     vdd   pmos_lvt  l=20n   nfin=240
Ninp2_4    ring2     ring1     up2_4     vdd   pmos_lvt  l=40n   nfin=160
Ninn2_4    ring2     ring1     dn2_4     vss   nmos_lvt  l=40n   nfin=160
Nswn2_4    dn2_4     band4     vss       vss   nmos_lvt  l=20n   nfin=240
Cw_up2_4   up2_4     vss       {wire_cap}
Cw_dn2_4   dn2_4     vss       {wire_cap}
Nswp2_5    up2_5     bandb5    vring     vdd   pmos_lvt  l=20n   nfin=480
Ninp2_5    ring2     ring1     up2_5     vdd   pmos_lvt  l=40n   nfin=320
Ninn2_5    ring2     ring1     dn2_5     vss   nmos_lvt  l=40n   nfin=320
Nswn2_5    dn2_5     band5     vss       vss   nmos_lvt  l=20n   nfin=480
Cw_up2_5   up2_5     vss       {wire_cap}
Cw_dn2_5   dn2_5     vss       {wire_cap}

* node load
Nload2     vss       ring2     vss       vss   nmos_lvt  l=60n   nfin=4500     $ as Nload1
Cw_ring2   ring2     vss       {wire_cap}

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
* core inverters
Ncoren3    ring3     ring2     vss       vss   nmos_lvt  l=40n   nfin=186
Ncorep3    ring3     ring2     vring     vdd   pmos_lvt  l=40n   nfin=186

* band drivers, sized as in stage 1
Nswp3_0    up3_0     bandb0    vring     vdd   pmos_lvt  l=20n   nfin=15
Ninp3_0    ring3     ring2     up3_0     vdd   pmos_lvt  l=40n   nfin=10
Ninn3_0    ring3     ring2     dn3_0     vss   nmos_lvt  l=40n   nfin=10
Nswn3_0    dn3_0     band0     vss       vss   nmos_lvt  l=20n   nfin=15
Cw_up3_0   up3_0     vss       {wire_cap}
Cw_dn3_0   dn3_0     vss       {wire_cap}
Nswp3_1    up3_1     bandb1    vring     vdd   pmos_lvt  l=20n   nfin=30
Ninp3_1    ring3     ring2     up3_1     vdd   pmos_lvt  l=40n   nfin=20
Ninn3_1    ring3     ring2     dn3_1     vss   nmos_lvt  l=40n   nfin=20
Nswn3_1    dn3_1     band1     vss       vss   nmos_lvt  l=20n   nfin=30
Cw_up3_1   up3_1     vss       {wire_cap}
Cw_dn3_1   dn3_1     vss       {wire_cap}
Nswp3_2    up3_2     bandb2    vring     vdd   pmos_lvt  l=20n   nfin=60
Ninp3_2    ring3     ring2     up3_2     vdd   pmos_lvt  l=40n   nfin=40
Ninn3_2    ring3     ring2     dn3_2     vss   nmos_lvt  l=40n   nfin=40
Nswn3_2    dn3_2     band2     vss       vss   nmos_lvt  l=20n   nfin=60
Cw_up3_2   up3_2     vss       {wire_cap}
Cw_dn3_2   dn3_2     vss       {wire_cap}
Nswp3_3    up3_3     bandb3    vring     vdd   pmos_lvt  l=20n   nfin=120
Ninp3_3    ring3     ring2     up3_3     vdd   pmos_lvt  l=40n   nfin=80
Ninn3_3    ring3     ring2     dn3_3     vss   nmos_lvt  l=40n   nfin=80
Nswn3_3    dn3_3     band3     vss       vss   nmos_lvt  l=20n   nfin=120
Cw_up3_3   up3_3     vss       {wire_cap}
Cw_dn3_3   dn3_3     vss       {wire_cap}
Nswp3_4    up3_4     bandb4    vring     vdd   pmos_lvt  l=20n   nfin=240
Ninp3_4    ring3     ring2     up3_4     vdd   pmos_lvt  l=40n   nfin=160
Ninn3_4    ring3     ring2     dn3_4     vss   nmos_lvt  l=40n   nfin=160
Nswn3_4    dn3_4     band4     vss       vss   nmos_lvt  l=20n   nfin=240
Cw_up3_4   up3_4     vss       {wire_cap}
Cw_dn3_4   dn3_4     vss       {wire_cap}
Nswp3_5    up3_5     bandb5    vring     vdd   pmos_lvt  l=20n   nfin=480
Ninp3_5    ring3     ring2     up3_5     vdd   pmos_lvt  l=40n   nfin=320
Ninn3_5    ring3     ring2     dn3_5     vss   nmos_lvt  l=40n   nfin=320
Nswn3_5    dn3_5     band5     vss       vss   nmos_lvt  l=20n   nfin=480
Cw_up3_5   up3_5     vss       {wire_cap}
Cw_dn3_5   dn3_5     vss       {wire_cap}

* node load
Nload3     vss       ring3     vss       vss   nmos_lvt  l=60n   nfin=4500     $ as Nload1
Cw_ring3   ring3     vss       {wire_cap}

* ------------------------------------------------------------------------------
* Fine and dither loads
* ------------------------------------------------------------------------------
* Each load is a MOS capacitor on one ring node, taken in turn. With its
* channel terminals high it inverts over the low part of the swing. Loads on
* ring1 are 10 % smaller because the gate switch makes that node slower, so
* every code step is within 1 % of the others.
Nfine0     fine0     ring1     fine0     vdd   pmos_lvt  l=60n   nfin=20
Nfine1     fine1     ring2     fine1     vdd   pmos_lvt  l=60n   nfin=22
Nfine2     fine2     ring3     fine2     vdd   pmos_lvt  l=60n   nfin=22
Nfine3     fine3     ring1     fine3     vdd   pmos_lvt  l=60n   nfin=20
Nfine4     fine4     ring2     fine4     vdd   pmos_lvt  l=60n   nfin=22
Nfine5     fine5     ring3     fine5     vdd   pmos_lvt  l=60n   nfin=22
Nfine6     fine6     ring1     fine6     vdd   pmos_lvt  l=60n   nfin=20
Nfine7     fine7     ring2     fine7     vdd   pmos_lvt  l=60n   nfin=22
Nfine8     fine8     ring3     fine8     vdd   pmos_lvt  l=60n   nfin=22
Nfine9     fine9     ring1     fine9     vdd   pmos_lvt  l=60n   nfin=20
Nfine10    fine10    ring2     fine10    vdd   pmos_lvt  l=60n   nfin=22
Nfine11    fine11    ring3     fine11    vdd   pmos_lvt  l=60n   nfin=22
Nfine12    fine12    ring1     fine12    vdd   pmos_lvt  l=60n   nfin=20
Nfine13    fine13    ring2     fine13    vdd   pmos_lvt  l=60n   nfin=22
Nfine14    fine14    ring3     fine14    vdd   pmos_lvt  l=60n   nfin=22
Nfine15    fine15    ring1     fine15    vdd   pmos_lvt  l=60n   nfin=20
Nfine16    fine16    ring2     fine16    vdd   pmos_lvt  l=60n   nfin=22
Nfine17    fine17    ring3     fine17    vdd   pmos_lvt  l=60n   nfin=22
Nfine18    fine18    ring1     fine18    vdd   pmos_lvt  l=60n   nfin=20
Nfine19    fine19    ring2     fine19    vdd   pmos_lvt  l=60n   nfin=22
Nfine20    fine20    ring3     fine20    vdd   pmos_lvt  l=60n   nfin=22
Nfine21    fine21    ring1     fine21    vdd   pmos_lvt  l=60n   nfin=20
Nfine22    fine22    ring2     fine22    vdd   pmos_lvt  l=60n   nfin=22
Nfine23    fine23    ring3     fine23    vdd   pmos_lvt  l=60n   nfin=22
Nfine24    fine24    ring1     fine24    vdd   pmos_lvt  l=60n   nfin=20
Nfine25    fine25    ring2     fine25    vdd   pmos_lvt  l=60n   nfin=22
Nfine26    fine26    ring3     fine26    vdd   pmos_lvt  l=60n   nfin=22
Nfine27    fine27    ring1     fine27    vdd   pmos_lvt  l=60n   nfin=20
Nfine28    fine28    ring2     fine28    vdd   pmos_lvt  l=60n   nfin=22
Nfine29    fine29    ring3     fine29    vdd   pmos_lvt  l=60n   nfin=22
Nfine30    fine30    ring1     fine30    vdd   pmos_lvt  l=60n   nfin=20
Nfine31    fine31    ring2     fine31    vdd   pmos_lvt  l=60n   nfin=22
Nfine32    fine32    ring3     fine32    vdd   pmos_lvt  l=60n   nfin=22
Nfine33    fine33    ring1     fine33    vdd   pmos_lvt  l=60n   nfin=20
Nfine34    fine34    ring2     fine34    vdd   pmos_lvt  l=60n   nfin=22
Nfine35    fine35    ring3     fine35    vdd   pmos_lvt  l=60n   nfin=22
Nfine36    fine36    ring1     fine36    vdd   pmos_lvt  l=60n   nfin=20
Nfine37    fine37    ring2     fine37    vdd   pmos_lvt  l=60n   nfin=22
Nfine38    fine38    ring3     fine38    vdd   pmos_lvt  l=60n   nfin=22
Nfine39    fine39    ring1     fine39    vdd   pmos_lvt  l=60n   nfin=20
Nfine40    fine40    ring2     fine40    vdd   pmos_lvt  l=60n   nfin=22
Nfine41    fine41    ring3     fine41    vdd   pmos_lvt  l=60n   nfin=22
Nfine42    fine42    ring1     fine42    vdd   pmos_lvt  l=60n   nfin=20
Nfine43    fine43    ring2     fine43    vdd   pmos_lvt  l=60n   nfin=22
Nfine44    fine44    ring3     fine44    vdd   pmos_lvt  l=60n   nfin=22
Nfine45    fine45    ring1     fine45    vdd   pmos_lvt  l=60n   nfin=20
Nfine46    fine46    ring2     fine46    vdd   pmos_lvt  l=60n   nfin=22
Nfine47    fine47    ring3     fine47    vdd   pmos_lvt  l=60n   nfin=22
Nfine48    fine48    ring1     fine48    vdd   pmos_lvt  l=60n   nfin=20
Nfine49    fine49    ring2     fine49    vdd   pmos_lvt  l=60n   nfin=22
Nfine50    fine50    ring3     fine50    vdd   pmos_lvt  l=60n   nfin=22
Nfine51    fine51    ring1     fine51    vdd   pmos_lvt  l=60n   nfin=20
Nfine52    fine52    ring2     fine52    vdd   pmos_lvt  l=60n   nfin=22
Nfine53    fine53    ring3     fine53    vdd   pmos_lvt  l=60n   nfin=22
Nfine54    fine54    ring1     fine54    vdd   pmos_lvt  l=60n   nfin=20
Nfine55    fine55    ring2     fine55    vdd   pmos_lvt  l=60n   nfin=22
Nfine56    fine56    ring3     fine56    vdd   pmos_lvt  l=60n   nfin=22
Nfine57    fine57    ring1     fine57    vdd   pmos_lvt  l=60n   nfin=20
Nfine58    fine58    ring2     fine58    vdd   pmos_lvt  l=60n   nfin=22
Nfine59    fine59    ring3     fine59    vdd   pmos_lvt  l=60n   nfin=22
Nfine60    fine60    ring1     fine60    vdd   pmos_lvt  l=60n   nfin=20
Nfine61    fine61    ring2     fine61    vdd   pmos_lvt  l=60n   nfin=22
Nfine62    fine62    ring3     fine62    vdd   pmos_lvt  l=60n   nfin=22
Ndither    dither    ring1     dither    vdd   pmos_lvt  l=60n   nfin=20

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* The first inverter runs from vring so that its threshold follows the ring
* swing, and its wider pmos evens out the slower rise of ring1 (woltile
* design failures, 1.13).
Nbuf1n     ring1_n   ring1     vss       vss   nmos_lvt  l=20n   nfin=2        $ small, light load on ring1
Nbuf1p     ring1_n   ring1     vring     vdd   pmos_lvt  l=20n   nfin=3        $ wider for duty near 50 %
Cw_ring1_n ring1_n   vss       {wire_cap}
Nbuf2n     osc       ring1_n   vss       vss   nmos_lvt  l=20n   nfin=4
Nbuf2p     osc       ring1_n   vdd       vdd   pmos_lvt  l=20n   nfin=4

* ------------------------------------------------------------------------------
* Start flop
* ------------------------------------------------------------------------------
* arm is sampled on the ref pin itself, so that the trim below adds no hold
* time for the logic (woltile design failures, 1.12).
Nstart1    start_a   arm       vdd       vdd   pmos_lvt  l=20n   nfin=2
Nstart2    start_x   ref       start_a   vdd   pmos_lvt  l=20n   nfin=2
Nstart3    start_x   arm       vss       vss   nmos_lvt  l=20n   nfin=2
Nstart4    start_y   ref       vdd       vdd   pmos_lvt  l=20n   nfin=2
Nstart5    start_y   start_x   start_b   vss   nmos_lvt  l=20n   nfin=2
Nstart6    start_b   ref       vss       vss   nmos_lvt  l=20n   nfin=2
Nstart7    armed_n   start_y   vdd       vdd   pmos_lvt  l=20n   nfin=3
Nstart8    armed_n   ref       start_c   vss   nmos_lvt  l=20n   nfin=3
Nstart9    start_c   start_y   vss       vss   nmos_lvt  l=20n   nfin=3
Nstartk    armed_n   fire      vdd       vdd   pmos_lvt  l=40n   nfin=1        $ weak static hold of the idle state
Cw_start_a start_a   vss       {wire_cap}
Cw_start_x start_x   vss       {wire_cap}
Cw_start_y start_y   vss       {wire_cap}
Cw_start_b start_b   vss       {wire_cap}
Cw_start_c start_c   vss       {wire_cap}
Cw_armed_n armed_n   vss       {wire_cap}

* ------------------------------------------------------------------------------
* Start trim
* ------------------------------------------------------------------------------
* Binary MOS loads on fire delay the start in nearly equal steps. The model
* bench measures the start delay at every trim code.
Nfirein    fire      armed_n   vss       vss   nmos_lvt  l=20n   nfin=2
Nfireip    fire      armed_n   vdd       vdd   pmos_lvt  l=20n   nfin=2
Cw_fire    fire      vss       {wire_cap}
Ntrim0     trim0     fire      trim0     vdd   pmos_lvt  l=60n   nfin=17       $ trim unit
Ntrim1     trim1     fire      trim1     vdd   pmos_lvt  l=60n   nfin=34
Ntrim2     trim2     fire      trim2     vdd   pmos_lvt  l=60n   nfin=68
Nfiren     fire_n    fire      vss       vss   nmos_lvt  l=20n   nfin=2
Nfirep     fire_n    fire      vdd       vdd   pmos_lvt  l=20n   nfin=2
Cw_fire_n  fire_n    vss       {wire_cap}

* ------------------------------------------------------------------------------
* Stop flop
* ------------------------------------------------------------------------------
* fire is sampled on the rising output, so run falls while ring1 is high and
* the gate opens before ring3 falls again.
Nstop1     stop_a    fire      vdd       vdd   pmos_lvt  l=20n   nfin=2
Nstop2     stop_x    osc       stop_a    vdd   pmos_lvt  l=20n   nfin=2
Nstop3     stop_x    fire      vss       vss   nmos_lvt  l=20n   nfin=2
Nstop4     stop_y    osc       vdd       vdd   pmos_lvt  l=20n   nfin=2
Nstop5     stop_y    stop_x    stop_b    vss   nmos_lvt  l=20n   nfin=2
Nstop6     stop_b    osc       vss       vss   nmos_lvt  l=20n   nfin=2
Nstop7     stop_n    stop_y    vdd       vdd   pmos_lvt  l=20n   nfin=3
Nstop8     stop_n    osc       stop_c    vss   nmos_lvt  l=20n   nfin=3
Nstop9     stop_c    stop_y    vss       vss   nmos_lvt  l=20n   nfin=3
Nstopk     stop_n    run       vdd       vdd   pmos_lvt  l=40n   nfin=1        $ weak static hold of the idle state
Cw_stop_a  stop_a    vss       {wire_cap}
Cw_stop_x  stop_x    vss       {wire_cap}
Cw_stop_y  stop_y    vss       {wire_cap}
Cw_stop_b  stop_b    vss       {wire_cap}
Cw_stop_c  stop_c    vss       {wire_cap}
Cw_stop_n  stop_n    vss       {wire_cap}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* run is fire or stop
Nrunn1     run       fire_n    run_s     vss   nmos_lvt  l=20n   nfin=6
Nrunn2     run_s     stop_n    vss       vss   nmos_lvt  l=20n   nfin=6
Nrunp1     run       fire_n    vdd       vdd   pmos_lvt  l=20n   nfin=6
Nrunp2     run       stop_n    vdd       vdd   pmos_lvt  l=20n   nfin=6
Cw_run_s   run_s     vss       {wire_cap}
Nrunin     run_n     run       vss       vss   nmos_lvt  l=20n   nfin=24       $ drives the 1200-fin gate switch
Nrunip     run_n     run       vdd       vdd   pmos_lvt  l=20n   nfin=24       $ drives the 1200-fin gate switch
Cw_run_n   run_n     vss       {wire_cap}

.ends dco
