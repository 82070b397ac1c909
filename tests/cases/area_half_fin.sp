* area_half_fin.sp  a weight that leaves half a fin
.subckt band_driver vdd vss in out en weight=1
Nsw     up   en   vdd  vdd  pmos_lvt  l=20n  nfin={15*weight}
.ends band_driver

.subckt drivers vdd vss in out en0
Xdrv0   vdd  vss  in   out  en0  band_driver  weight=0.5
.ends drivers
