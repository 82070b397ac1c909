* area_garbled.sp  a fin count that is not a number
.subckt broken vdd vss a y
N1      y    a    vss  vss  nmos_lvt  l=20n  nfin=4x4
.ends broken
