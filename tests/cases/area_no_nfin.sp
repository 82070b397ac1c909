* area_no_nfin.sp  a transistor without its fin count
.subckt broken vdd vss a y
N1      y    a    vss  vss  nmos_lvt  l=20n
.ends broken
