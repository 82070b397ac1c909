* ==============================================================================
* dco.sp  behavioural ring oscillator with band and fine codes
* ==============================================================================

.subckt dco vdd vss vbp ref arm trim0 trim1 trim2 band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ dither osc run
+ params: fb0=2.4e9 fstep=97e6 kfine=0.0011
+         tstart=30p trim_step=10p
+         tramp=25p trun=25p advance=15p

* input levels, linear across vdd/2 +- 10 %
.func lvl(x) {min(max((x - 0.4*vdd) / (0.2*vdd), 0), 1)}

* codes
bband  band  vss v = lvl(v(band0)) + 2*lvl(v(band1)) + 4*lvl(v(band2)) + 8*lvl(v(band3))
+                 + 16*lvl(v(band4)) + 32*lvl(v(band5))
bfine  nfine vss v =
+ lvl(v(fine0)) + lvl(v(fine1)) + lvl(v(fine2)) + lvl(v(fine3)) + lvl(v(fine4)) + lvl(v(fine5)) +
+ lvl(v(fine6)) + lvl(v(fine7)) + lvl(v(fine8)) + lvl(v(fine9)) + lvl(v(fine10)) + lvl(v(fine11)) +
+ lvl(v(fine12)) + lvl(v(fine13)) + lvl(v(fine14)) + lvl(v(fine15)) + lvl(v(fine16)) + lvl(v(fine17)) +
+ lvl(v(fine18)) + lvl(v(fine19)) + lvl(v(fine20)) + lvl(v(fine21)) + lvl(v(fine22)) + lvl(v(fine23)) +
+ lvl(v(fine24)) + lvl(v(fine25)) + lvl(v(fine26)) + lvl(v(fine27)) + lvl(v(fine28)) + lvl(v(fine29)) +
+ lvl(v(fine30)) + lvl(v(fine31)) + lvl(v(fine32)) + lvl(v(fine33)) + lvl(v(fine34)) + lvl(v(fine35)) +
+ lvl(v(fine36)) + lvl(v(fine37)) + lvl(v(fine38)) + lvl(v(fine39)) + lvl(v(fine40)) + lvl(v(fine41)) +
+ lvl(v(fine42)) + lvl(v(fine43)) + lvl(v(fine44)) + lvl(v(fine45)) + lvl(v(fine46)) + lvl(v(fine47)) +
+ lvl(v(fine48)) + lvl(v(fine49)) + lvl(v(fine50)) + lvl(v(fine51)) + lvl(v(fine52)) + lvl(v(fine53)) +
+ lvl(v(fine54)) + lvl(v(fine55)) + lvl(v(fine56)) + lvl(v(fine57)) + lvl(v(fine58)) + lvl(v(fine59)) +
+ lvl(v(fine60)) + lvl(v(fine61)) + lvl(v(fine62))
btrim  trim  vss v = lvl(v(trim0)) + 2*lvl(v(trim1)) + 4*lvl(v(trim2))

* frequency (GHz) and start delay (ps)
bfreq  ctl   vss v = (fb0 + v(band)*fstep) * (1 - kfine*(v(nfine) + lvl(v(dither)))) / 1e9
bdelay dly   vss v = (tstart + v(trim)*trim_step) * 1e12

* ring
ncore vdd vss ctl dly ref arm osc run dco_core tramp={tramp} trun={trun} advance={advance}
.model dco_core dco_core

* bias input is not used
rbias vbp vss 1e12
.ends dco
