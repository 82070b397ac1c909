* ==============================================================================
* bias.sp  resistor-referenced gate bias of the ring header
* ==============================================================================

.subckt bias vdd vss vbp

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------
Ndiode     pbias     pbias     vdd       vdd   pmos_lvt  l=20n   nfin=2      $ header replica, 1:1875
Rref       pbias     vss       {15k*res_scale}
Cw_pbias   pbias     vss       {wire_cap}

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* The pole at 160 kHz sits below the loop bandwidth, so the loop removes
* what the filter passes.
Rfilter    pbias     vbp       {100k*res_scale}
Cfilter    vbp       vss       {10p*cap_scale}

.ends bias
