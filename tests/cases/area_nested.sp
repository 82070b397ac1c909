* area_nested.sp  the same four band drivers as weighted instances
.subckt band_driver vdd vss in out en weight=1
Nsw     up   en   vdd  vdd  pmos_lvt  l=20n  nfin={15 * weight}
Nin     out  in   up   vdd  pmos_lvt  l=40n  nfin={10*weight}
Cw_up   up   vss  {wire_cap}
.ends band_driver

.subckt drivers vdd vss in out en0 en1 en2 en3
Xdrv0   vdd  vss  in   out  en0  band_driver
Xdrv1   vdd  vss  in   out  en1  band_driver  weight=2
Xdrv2   vdd  vss  in   out  en2
+       band_driver  params: weight = 4
Xdrv3   vdd  vss  in   out  en3  band_driver  weight={2*2}
.ends drivers
