* area_no_ends.sp  a subcircuit left open
.subckt broken vdd vss a y
N1      y    a    vss  vss  nmos_lvt  l=20n  nfin=4
