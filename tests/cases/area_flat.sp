* area_flat.sp  four band drivers written out
.subckt drivers vdd vss in out en0 en1 en2 en3
Nsw0    up0  en0  vdd  vdd  pmos_lvt  l=20n  nfin=15
Nin0    out  in   up0  vdd  pmos_lvt  l=40n  nfin=10
Nsw1    up1  en1  vdd  vdd  pmos_lvt  l=20n  nfin=30
Nin1    out  in   up1  vdd  pmos_lvt  l=40n  nfin=20
Nsw2    up2  en2  vdd  vdd  pmos_lvt  l=20n  nfin=60
Nin2    out  in   up2  vdd  pmos_lvt  l=40n  nfin=40
Nsw3    up3  en3  vdd  vdd  pmos_lvt  l=20n  nfin=60
Nin3    out  in   up3  vdd  pmos_lvt  l=40n  nfin=40
Cw_up0  up0  vss  {wire_cap}
Cw_up1  up1  vss  {wire_cap}
Cw_up2  up2  vss  {wire_cap}
Cw_up3  up3  vss  {wire_cap}
.ends drivers
