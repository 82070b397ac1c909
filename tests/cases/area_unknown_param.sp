* area_unknown_param.sp  a weight misspelt inside the subcircuit
.subckt band_driver vdd vss in out en weight=1
Nsw     up   en   vdd  vdd  pmos_lvt  l=20n  nfin={15*wieght}
.ends band_driver

.subckt drivers vdd vss in out en0
Xdrv0   vdd  vss  in   out  en0  band_driver  weight=2
.ends drivers
