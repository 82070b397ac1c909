* ==============================================================================
* clock_buffer.sp  tapered inverter chain for the tile clock
* ==============================================================================

.subckt clock_buffer vdd vss in out

* ------------------------------------------------------------------------------
* Four inverters, taper of about four
* ------------------------------------------------------------------------------

Np1       stage1   in       vdd  vdd  pmos_lvt  l=20n nfin=1    $ min: light load on the ring
Nn1       stage1   in       vss  vss  nmos_lvt  l=20n nfin=1
Np2       stage2   stage1   vdd  vdd  pmos_lvt  l=20n nfin=4
Nn2       stage2   stage1   vss  vss  nmos_lvt  l=20n nfin=4
Np3       stage3   stage2   vdd  vdd  pmos_lvt  l=20n nfin=22   $ p wider: equal edges, duty near 50 %
Nn3       stage3   stage2   vss  vss  nmos_lvt  l=20n nfin=18
Np4       out      stage3   vdd  vdd  pmos_lvt  l=20n nfin=88   $ sets the edges into 100 fF
Nn4       out      stage3   vss  vss  nmos_lvt  l=20n nfin=72

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_stage1 stage1   vss {wire_cap}
Cw_stage2 stage2   vss {wire_cap}
Cw_stage3 stage3   vss {wire_cap}

.ends clock_buffer
