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

* ------------------------------------------------------------------------------
* Wire loads of the nets between blocks
* ------------------------------------------------------------------------------

* ring, bias and clocks
cw_vbp           vbp          vss {wire_cap}
cw_osc           osc          vss {wire_cap}
cw_run           run          vss {wire_cap}
cw_ref           ref          vss {wire_cap}
cw_clk_fb        clk_fb       vss {wire_cap}
cw_clk_sd        clk_sd       vss {wire_cap}
cw_clk_ref       clk_ref      vss {wire_cap}

* TDC decisions
cw_tdc_lo        tdc_lo       vss {wire_cap}
cw_tdc_mid       tdc_mid      vss {wire_cap}
cw_tdc_hi        tdc_hi       vss {wire_cap}
cw_tdc_flag      tdc_flag     vss {wire_cap}

* band and fine codes
cw_band0         band0        vss {wire_cap}
cw_band1         band1        vss {wire_cap}
cw_band2         band2        vss {wire_cap}
cw_band3         band3        vss {wire_cap}
cw_band4         band4        vss {wire_cap}
cw_band5         band5        vss {wire_cap}
cw_fine0         fine0        vss {wire_cap}
cw_fine1         fine1        vss {wire_cap}
cw_fine2         fine2        vss {wire_cap}
cw_fine3         fine3        vss {wire_cap}
cw_fine4         fine4        vss {wire_cap}
cw_fine5         fine5        vss {wire_cap}
cw_fine6         fine6        vss {wire_cap}
cw_fine7         fine7        vss {wire_cap}
cw_fine8         fine8        vss {wire_cap}
cw_fine9         fine9        vss {wire_cap}
cw_fine10        fine10       vss {wire_cap}
cw_fine11        fine11       vss {wire_cap}
cw_fine12        fine12       vss {wire_cap}
cw_fine13        fine13       vss {wire_cap}
cw_fine14        fine14       vss {wire_cap}
cw_fine15        fine15       vss {wire_cap}
cw_fine16        fine16       vss {wire_cap}
cw_fine17        fine17       vss {wire_cap}
cw_fine18        fine18       vss {wire_cap}
cw_fine19        fine19       vss {wire_cap}
cw_fine20        fine20       vss {wire_cap}
cw_fine21        fine21       vss {wire_cap}
cw_fine22        fine22       vss {wire_cap}
cw_fine23        fine23       vss {wire_cap}
cw_fine24        fine24       vss {wire_cap}
cw_fine25        fine25       vss {wire_cap}
cw_fine26        fine26       vss {wire_cap}
cw_fine27        fine27       vss {wire_cap}
cw_fine28        fine28       vss {wire_cap}
cw_fine29        fine29       vss {wire_cap}
cw_fine30        fine30       vss {wire_cap}
cw_fine31        fine31       vss {wire_cap}
cw_fine32        fine32       vss {wire_cap}
cw_fine33        fine33       vss {wire_cap}
cw_fine34        fine34       vss {wire_cap}
cw_fine35        fine35       vss {wire_cap}
cw_fine36        fine36       vss {wire_cap}
cw_fine37        fine37       vss {wire_cap}
cw_fine38        fine38       vss {wire_cap}
cw_fine39        fine39       vss {wire_cap}
cw_fine40        fine40       vss {wire_cap}
cw_fine41        fine41       vss {wire_cap}
cw_fine42        fine42       vss {wire_cap}
cw_fine43        fine43       vss {wire_cap}
cw_fine44        fine44       vss {wire_cap}
cw_fine45        fine45       vss {wire_cap}
cw_fine46        fine46       vss {wire_cap}
cw_fine47        fine47       vss {wire_cap}
cw_fine48        fine48       vss {wire_cap}
cw_fine49        fine49       vss {wire_cap}
cw_fine50        fine50       vss {wire_cap}
cw_fine51        fine51       vss {wire_cap}
cw_fine52        fine52       vss {wire_cap}
cw_fine53        fine53       vss {wire_cap}
cw_fine54        fine54       vss {wire_cap}
cw_fine55        fine55       vss {wire_cap}
cw_fine56        fine56       vss {wire_cap}
cw_fine57        fine57       vss {wire_cap}
cw_fine58        fine58       vss {wire_cap}
cw_fine59        fine59       vss {wire_cap}
cw_fine60        fine60       vss {wire_cap}
cw_fine61        fine61       vss {wire_cap}
cw_fine62        fine62       vss {wire_cap}
cw_dither        dither       vss {wire_cap}

* divider, TDC and start controls
cw_ratio0        ratio0       vss {wire_cap}
cw_ratio1        ratio1       vss {wire_cap}
cw_ratio2        ratio2       vss {wire_cap}
cw_tres0         tres0        vss {wire_cap}
cw_tres1         tres1        vss {wire_cap}
cw_tres2         tres2        vss {wire_cap}
cw_tres3         tres3        vss {wire_cap}
cw_tres4         tres4        vss {wire_cap}
cw_tres5         tres5        vss {wire_cap}
cw_tres6         tres6        vss {wire_cap}
cw_dco_arm       dco_arm      vss {wire_cap}
cw_start_trim0   start_trim0  vss {wire_cap}
cw_start_trim1   start_trim1  vss {wire_cap}
cw_start_trim2   start_trim2  vss {wire_cap}

.ends woltile
