* ==============================================================================
* woltile.sp  top netlist of the woltile clock generator
* ==============================================================================

.subckt woltile vdd vss ref clk_out band0 band1 band2 band3 band4 band5 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43
+ fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 dither
+ ratio0 ratio1 ratio2 tres0 tres1 tres2 tres3 tres4 tres5 tres6 dco_arm
+ start_trim0 start_trim1 start_trim2 tdc_lo tdc_mid tdc_hi tdc_flag clk_ref
+ clk_fb clk_sd

* ------------------------------------------------------------------------------
* Ring and its bias
* ------------------------------------------------------------------------------

xbias   vdd vss vbp bias
xdco    vdd vss vbp ref dco_arm start_trim0 start_trim1 start_trim2 band0 band1
+       band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+       fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+       fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+       fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+       fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48
+       fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58
+       fine59 fine60 fine61 fine62 dither osc run dco

* ------------------------------------------------------------------------------
* Feedback path and phase detector
* ------------------------------------------------------------------------------

xdiv    vdd vss osc run ratio0 ratio1 ratio2 clk_fb clk_sd divider
xtdc    vdd vss ref clk_fb tres0 tres1 tres2 tres3 tres4 tres5 tres6
+       tdc_lo tdc_mid tdc_hi tdc_flag clk_ref tdc

* ------------------------------------------------------------------------------
* Tile clock
* ------------------------------------------------------------------------------

xbuf    vdd vss osc clk_out clock_buffer

* wire loads of the nets between blocks
cw_vbp  vbp  vss {wire_cap}
cw_osc  osc  vss {wire_cap}
cw_run  run  vss {wire_cap}

.ends woltile
