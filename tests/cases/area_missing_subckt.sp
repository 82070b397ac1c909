* area_missing_subckt.sp  an instance of a subcircuit that is not there
.subckt drivers vdd vss in out en0
Xdrv0   vdd  vss  in   out  en0  band_drivers  weight=2
.ends drivers
