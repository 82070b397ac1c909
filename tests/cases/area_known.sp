* area_known.sp  two transistors, a load, a wire load and a resistor
.subckt known vdd vss a y
N1      y    a    vss  vss  nmos_lvt  l=20n  nfin=4
N2      y    a    vdd  vdd  pmos_lvt  l=40n  nfin=2     $ two gates in series
Cload   y    vss  {2p*cap_scale}
Cw_y    y    vss  {wire_cap}
Rpull   y    vdd  {10k*res_scale}
.ends known
