* area_repeat.sp  an instance and a device repeated by m
.subckt pair vdd vss in out
.param   half=2
Nn      out  in   vss  vss  nmos_lvt  l=20n  nfin={half*2}  m=2
.ends pair

.subckt top vdd vss in out
Xpair   vdd  vss  in   out  pair  m=3
.ends top
