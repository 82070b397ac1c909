* ==============================================================================
* divider.sp  TSPC 2/3 chain divider with fixed divide-by-four
* ==============================================================================

.subckt divider vdd vss clk run p0 p1 p2 fb sd

* ------------------------------------------------------------------------------
* Clock input and reset
* ------------------------------------------------------------------------------

Nck1p      ckb      clk      vdd      vdd  pmos_slvt  l=20n nfin=1     $ light load on the ring
Nck1n      ckb      clk      vss      vss  nmos_slvt  l=20n nfin=1
Nck2p      ck       ckb      vdd      vdd  pmos_slvt  l=20n nfin=3     $ twelve clock gates
Nck2n      ck       ckb      vss      vss  nmos_slvt  l=20n nfin=3
Nrstp      rst      run      vdd      vdd  pmos_slvt  l=20n nfin=1     $ one stage, so reset lifts before ck rises
Nrstn      rst      run      vss      vss  nmos_slvt  l=20n nfin=1

* ------------------------------------------------------------------------------
* Cell 0
* ------------------------------------------------------------------------------
* The state (q1 q2) runs 10, 00 or, in a swallow cycle, 10, 01, 00. The
* output q1 is high for one input period. Reset puts cells 0 and 1 in 01 and
* cell 2 in 10, which joins the cycle at clk edge 2 as if the chain had
* wrapped on clk edge 0. Every cell clock is then low during reset.

* state bit 1, a1 = nand(q1b, q2b)
Nc0xap1    a1p_0    q1b_0    vdd      vdd  pmos_slvt  l=20n nfin=2     $ loop through cell 1 closes in one clk period
Nc0xap2    a1p_0    q2b_0    vdd      vdd  pmos_slvt  l=20n nfin=2
Nc0xap3    a1_0     ck       a1p_0    vdd  pmos_slvt  l=20n nfin=2
Nc0xan1    a1_0     q1b_0    a1n_0    vss  nmos_slvt  l=20n nfin=2
Nc0xan2    a1n_0    q2b_0    vss      vss  nmos_slvt  l=20n nfin=2
Nc0xbp     b1_0     ck       vdd      vdd  pmos_slvt  l=20n nfin=3     $ quick discharge keeps the output dip small
Nc0xbn1    b1_0     a1_0     b1_0n    vss  nmos_slvt  l=20n nfin=3
Nc0xbn2    b1_0n    ck       vss      vss  nmos_slvt  l=20n nfin=3
Nc0xqp     q1b_0    b1_0     vdd      vdd  pmos_slvt  l=20n nfin=2
Nc0xqn1    q1b_0    ck       q1b_0n   vss  nmos_slvt  l=20n nfin=2
Nc0xqn2    q1b_0n   b1_0     vss      vss  nmos_slvt  l=20n nfin=2
Nc0xset    q1b_0    run      vdd      vdd  pmos_lvt   l=20n nfin=1     $ reset acts while the cell clock is low

* state bit 2, a2 = nor(q1b, mcb)
Nc0yap1    a2p_0    q1b_0    vdd      vdd  pmos_slvt  l=20n nfin=2
Nc0yap2    a2q_0    mcb_0    a2p_0    vdd  pmos_slvt  l=20n nfin=2
Nc0yap3    a2_0     ck       a2q_0    vdd  pmos_slvt  l=20n nfin=2
Nc0yan1    a2_0     q1b_0    vss      vss  nmos_slvt  l=20n nfin=2
Nc0yan2    a2_0     mcb_0    vss      vss  nmos_slvt  l=20n nfin=2
Nc0ybp     b2_0     ck       vdd      vdd  pmos_slvt  l=20n nfin=3
Nc0ybn1    b2_0     a2_0     b2_0n    vss  nmos_slvt  l=20n nfin=3
Nc0ybn2    b2_0n    ck       vss      vss  nmos_slvt  l=20n nfin=3
Nc0yqp     q2_0     b2_0     vdd      vdd  pmos_slvt  l=20n nfin=2
Nc0yqn1    q2_0     ck       q2_0n    vss  nmos_slvt  l=20n nfin=2
Nc0yqn2    q2_0n    b2_0     vss      vss  nmos_slvt  l=20n nfin=2
Nc0yset    q2_0     run      vdd      vdd  pmos_lvt   l=20n nfin=1     $ min: the clocked stack wins at a late release

* outputs
Nc0q1p     q1_0     q1b_0    vdd      vdd  pmos_slvt  l=20n nfin=2     $ clocks the next cell
Nc0q1n     q1_0     q1b_0    vss      vss  nmos_slvt  l=20n nfin=2
Nc0q2p     q2b_0    q2_0     vdd      vdd  pmos_slvt  l=20n nfin=2
Nc0q2n     q2b_0    q2_0     vss      vss  nmos_slvt  l=20n nfin=2

* ------------------------------------------------------------------------------
* Cell 1
* ------------------------------------------------------------------------------

* state bit 1, a1 = nand(q1b, q2b)
Nc1xap1    a1p_1    q1b_1    vdd      vdd  pmos_lvt   l=20n nfin=1     $ runs at clk/2 or slower
Nc1xap2    a1p_1    q2b_1    vdd      vdd  pmos_lvt   l=20n nfin=1
Nc1xap3    a1_1     q1_0     a1p_1    vdd  pmos_lvt   l=20n nfin=1
Nc1xan1    a1_1     q1b_1    a1n_1    vss  nmos_lvt   l=20n nfin=1
Nc1xan2    a1n_1    q2b_1    vss      vss  nmos_lvt   l=20n nfin=1
Nc1xbp     b1_1     q1_0     vdd      vdd  pmos_lvt   l=20n nfin=2
Nc1xbn1    b1_1     a1_1     b1_1n    vss  nmos_lvt   l=20n nfin=2
Nc1xbn2    b1_1n    q1_0     vss      vss  nmos_lvt   l=20n nfin=2
Nc1xqp     q1b_1    b1_1     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc1xqn1    q1b_1    q1_0     q1b_1n   vss  nmos_lvt   l=20n nfin=1
Nc1xqn2    q1b_1n   b1_1     vss      vss  nmos_lvt   l=20n nfin=1
Nc1xset    q1b_1    run      vdd      vdd  pmos_lvt   l=20n nfin=1     $ reset acts while the cell clock is low

* state bit 2, a2 = nor(q1b, mcb)
Nc1yap1    a2p_1    q1b_1    vdd      vdd  pmos_lvt   l=20n nfin=1
Nc1yap2    a2q_1    mcb_1    a2p_1    vdd  pmos_lvt   l=20n nfin=1
Nc1yap3    a2_1     q1_0     a2q_1    vdd  pmos_lvt   l=20n nfin=1
Nc1yan1    a2_1     q1b_1    vss      vss  nmos_lvt   l=20n nfin=1
Nc1yan2    a2_1     mcb_1    vss      vss  nmos_lvt   l=20n nfin=1
Nc1ybp     b2_1     q1_0     vdd      vdd  pmos_lvt   l=20n nfin=2
Nc1ybn1    b2_1     a2_1     b2_1n    vss  nmos_lvt   l=20n nfin=2
Nc1ybn2    b2_1n    q1_0     vss      vss  nmos_lvt   l=20n nfin=2
Nc1yqp     q2_1     b2_1     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc1yqn1    q2_1     q1_0     q2_1n    vss  nmos_lvt   l=20n nfin=1
Nc1yqn2    q2_1n    b2_1     vss      vss  nmos_lvt   l=20n nfin=1
Nc1yset    q2_1     run      vdd      vdd  pmos_lvt   l=20n nfin=1

* outputs
Nc1q1p     q1_1     q1b_1    vdd      vdd  pmos_lvt   l=20n nfin=1     $ clocks the next cell
Nc1q1n     q1_1     q1b_1    vss      vss  nmos_lvt   l=20n nfin=1
Nc1q2p     q2b_1    q2_1     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc1q2n     q2b_1    q2_1     vss      vss  nmos_lvt   l=20n nfin=1

* ------------------------------------------------------------------------------
* Cell 2
* ------------------------------------------------------------------------------

* state bit 1, a1 = nand(q1b, q2b)
Nc2xap1    a1p_2    q1b_2    vdd      vdd  pmos_lvt   l=20n nfin=1     $ runs at clk/2 or slower
Nc2xap2    a1p_2    q2b_2    vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2xap3    a1_2     q1_1     a1p_2    vdd  pmos_lvt   l=20n nfin=1
Nc2xan1    a1_2     q1b_2    a1n_2    vss  nmos_lvt   l=20n nfin=1
Nc2xan2    a1n_2    q2b_2    vss      vss  nmos_lvt   l=20n nfin=1
Nc2xbp     b1_2     q1_1     vdd      vdd  pmos_lvt   l=20n nfin=2
Nc2xbn1    b1_2     a1_2     b1_2n    vss  nmos_lvt   l=20n nfin=2
Nc2xbn2    b1_2n    q1_1     vss      vss  nmos_lvt   l=20n nfin=2
Nc2xqp     q1b_2    b1_2     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2xqn1    q1b_2    q1_1     q1b_2n   vss  nmos_lvt   l=20n nfin=1
Nc2xqn2    q1b_2n   b1_2     vss      vss  nmos_lvt   l=20n nfin=1
Nc2xclr    q1b_2    rst      vss      vss  nmos_lvt   l=20n nfin=1     $ reset acts while the cell clock is low

* state bit 2, a2 = nor(q1b, mcb)
Nc2yap1    a2p_2    q1b_2    vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2yap2    a2q_2    mcb_2    a2p_2    vdd  pmos_lvt   l=20n nfin=1
Nc2yap3    a2_2     q1_1     a2q_2    vdd  pmos_lvt   l=20n nfin=1
Nc2yan1    a2_2     q1b_2    vss      vss  nmos_lvt   l=20n nfin=1
Nc2yan2    a2_2     mcb_2    vss      vss  nmos_lvt   l=20n nfin=1
Nc2ybp     b2_2     q1_1     vdd      vdd  pmos_lvt   l=20n nfin=2
Nc2ybn1    b2_2     a2_2     b2_2n    vss  nmos_lvt   l=20n nfin=2
Nc2ybn2    b2_2n    q1_1     vss      vss  nmos_lvt   l=20n nfin=2
Nc2yqp     q2_2     b2_2     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2yqn1    q2_2     q1_1     q2_2n    vss  nmos_lvt   l=20n nfin=1
Nc2yqn2    q2_2n    b2_2     vss      vss  nmos_lvt   l=20n nfin=1
Nc2yclr    q2_2     rst      vss      vss  nmos_lvt   l=20n nfin=1

* outputs
Nc2q1p     q1_2     q1b_2    vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2q1n     q1_2     q1b_2    vss      vss  nmos_lvt   l=20n nfin=1
Nc2q2p     q2b_2    q2_2     vdd      vdd  pmos_lvt   l=20n nfin=1
Nc2q2n     q2b_2    q2_2     vss      vss  nmos_lvt   l=20n nfin=1

* ------------------------------------------------------------------------------
* Modulus control
* ------------------------------------------------------------------------------
* A cell swallows one input period in the cycle where its successor sits
* in state 00. Cell 2 is the last cell and always sees its modulus input.

* cell 2 in state 00
Nm2p1      m2p      q1_2     vdd      vdd  pmos_lvt   l=20n nfin=1     $ settles within a cell 1 period
Nm2p2      mod2     q2_2     m2p      vdd  pmos_lvt   l=20n nfin=1
Nm2n1      mod2     q1_2     vss      vss  nmos_lvt   l=20n nfin=1
Nm2n2      mod2     q2_2     vss      vss  nmos_lvt   l=20n nfin=1

* cell 2 and cell 1 swallow controls
Nmc2p      mcb_2    p2       vdd      vdd  pmos_lvt   l=20n nfin=1
Nmc2n      mcb_2    p2       vss      vss  nmos_lvt   l=20n nfin=1
Nmc1p1     mcb_1    p1       vdd      vdd  pmos_lvt   l=20n nfin=1
Nmc1p2     mcb_1    mod2     vdd      vdd  pmos_lvt   l=20n nfin=1
Nmc1n1     mcb_1    p1       mc1n     vss  nmos_lvt   l=20n nfin=1
Nmc1n2     mc1n     mod2     vss      vss  nmos_lvt   l=20n nfin=1

* cell 0 swallow control
Nsl0p1     selb     p0       vdd      vdd  pmos_lvt   l=20n nfin=1
Nsl0p2     selb     mod2     vdd      vdd  pmos_lvt   l=20n nfin=1
Nsl0n1     selb     p0       sl0n     vss  nmos_lvt   l=20n nfin=1
Nsl0n2     sl0n     mod2     vss      vss  nmos_lvt   l=20n nfin=1
Nsl0p      sel      selb     vdd      vdd  pmos_lvt   l=20n nfin=1
Nsl0n      sel      selb     vss      vss  nmos_lvt   l=20n nfin=1
Nmc0p1     mcb_0    sel      vdd      vdd  pmos_slvt  l=20n nfin=2     $ ends the cell 0 to cell 1 loop
Nmc0p2     mcb_0    q1b_1    vdd      vdd  pmos_slvt  l=20n nfin=2
Nmc0p3     mcb_0    q2b_1    vdd      vdd  pmos_slvt  l=20n nfin=2
Nmc0n1     mcb_0    q2b_1    mc0n     vss  nmos_slvt  l=20n nfin=2
Nmc0n2     mc0n     q1b_1    mc0m     vss  nmos_slvt  l=20n nfin=2
Nmc0n3     mc0m     sel      vss      vss  nmos_slvt  l=20n nfin=2

* ------------------------------------------------------------------------------
* Feedback output
* ------------------------------------------------------------------------------
* The reset state holds q1_2 high. The arm latch sets on the first fall of
* q1_2 and masks the output until then, so fb first rises on clk edge N.

* arm latch
Narmp      armedb   run      vdd      vdd  pmos_lvt   l=20n nfin=1     $ min: one event a start
Narmn1     armedb   q1b_2    armn     vss  nmos_lvt   l=20n nfin=1     $ min: armed must rise after q1_2 has fallen
Narmkeep   armedb   armed    armn     vss  nmos_lvt   l=20n nfin=1     $ holds armed for microseconds
Narmn2     armn     run      vss      vss  nmos_lvt   l=20n nfin=1     $ off in reset, to avoid a fight with Narmp
Narmip     armed    armedb   vdd      vdd  pmos_lvt   l=20n nfin=1
Narmin     armed    armedb   vss      vss  nmos_lvt   l=20n nfin=1

* output driver
xfb_out    vdd      vss      q1_2     armed    fb       divider_output

* ------------------------------------------------------------------------------
* Divide by four
* ------------------------------------------------------------------------------

* toggle 1, clocked by ck
Nd1ap1     da1p     t1       vdd      vdd  pmos_slvt  l=20n nfin=2     $ clock device next to the node, against charge sharing
Nd1ap2     da1      ck       da1p     vdd  pmos_slvt  l=20n nfin=2
Nd1an      da1      t1       vss      vss  nmos_slvt  l=20n nfin=2
Nd1bp      db1      ck       vdd      vdd  pmos_slvt  l=20n nfin=3
Nd1bn1     db1      da1      db1n     vss  nmos_slvt  l=20n nfin=3
Nd1bn2     db1n     ck       vss      vss  nmos_slvt  l=20n nfin=3
Nd1qp      t1       db1      vdd      vdd  pmos_slvt  l=20n nfin=2
Nd1qn1     t1       ck       t1n      vss  nmos_slvt  l=20n nfin=2
Nd1qn2     t1n      db1      vss      vss  nmos_slvt  l=20n nfin=2
Nd1clr     t1       rst      vss      vss  nmos_lvt   l=20n nfin=1

* toggle 2, clocked by t1
Nd2ap1     da2p     t2       vdd      vdd  pmos_lvt   l=20n nfin=1     $ runs at clk/2
Nd2ap2     da2      t1       da2p     vdd  pmos_lvt   l=20n nfin=1
Nd2an      da2      t2       vss      vss  nmos_lvt   l=20n nfin=1
Nd2bp      db2      t1       vdd      vdd  pmos_lvt   l=20n nfin=2
Nd2bn1     db2      da2      db2n     vss  nmos_lvt   l=20n nfin=2
Nd2bn2     db2n     t1       vss      vss  nmos_lvt   l=20n nfin=2
Nd2qp      t2       db2      vdd      vdd  pmos_lvt   l=20n nfin=1
Nd2qn1     t2       t1       t2n      vss  nmos_lvt   l=20n nfin=1
Nd2qn2     t2n      db2      vss      vss  nmos_lvt   l=20n nfin=1
Nd2set     t2       run      vdd      vdd  pmos_lvt   l=20n nfin=1     $ set in reset because the driver inverts

* output driver
Nsdp       sd       t2       vdd      vdd  pmos_lvt   l=40n nfin=1     $ 2x Lmin: keeps edges real into one logic input
Nsdn       sd       t2       vss      vss  nmos_lvt   l=40n nfin=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_a1_0      a1_0     vss {wire_cap}
Cw_a1_1      a1_1     vss {wire_cap}
Cw_a1_2      a1_2     vss {wire_cap}
Cw_a1n_0     a1n_0    vss {wire_cap}
Cw_a1n_1     a1n_1    vss {wire_cap}
Cw_a1n_2     a1n_2    vss {wire_cap}
Cw_a1p_0     a1p_0    vss {wire_cap}
Cw_a1p_1     a1p_1    vss {wire_cap}
Cw_a1p_2     a1p_2    vss {wire_cap}
Cw_a2_0      a2_0     vss {wire_cap}
Cw_a2_1      a2_1     vss {wire_cap}
Cw_a2_2      a2_2     vss {wire_cap}
Cw_a2p_0     a2p_0    vss {wire_cap}
Cw_a2p_1     a2p_1    vss {wire_cap}
Cw_a2p_2     a2p_2    vss {wire_cap}
Cw_a2q_0     a2q_0    vss {wire_cap}
Cw_a2q_1     a2q_1    vss {wire_cap}
Cw_a2q_2     a2q_2    vss {wire_cap}
Cw_armed     armed    vss {wire_cap}
Cw_armn      armn     vss {wire_cap}
Cw_armedb    armedb   vss {wire_cap}
Cw_b1_0      b1_0     vss {wire_cap}
Cw_b1_0n     b1_0n    vss {wire_cap}
Cw_b1_1      b1_1     vss {wire_cap}
Cw_b1_1n     b1_1n    vss {wire_cap}
Cw_b1_2      b1_2     vss {wire_cap}
Cw_b1_2n     b1_2n    vss {wire_cap}
Cw_b2_0      b2_0     vss {wire_cap}
Cw_b2_0n     b2_0n    vss {wire_cap}
Cw_b2_1      b2_1     vss {wire_cap}
Cw_b2_1n     b2_1n    vss {wire_cap}
Cw_b2_2      b2_2     vss {wire_cap}
Cw_b2_2n     b2_2n    vss {wire_cap}
Cw_ck        ck       vss {wire_cap}
Cw_ckb       ckb      vss {wire_cap}
Cw_da1       da1      vss {wire_cap}
Cw_da1p      da1p     vss {wire_cap}
Cw_da2       da2      vss {wire_cap}
Cw_da2p      da2p     vss {wire_cap}
Cw_db1       db1      vss {wire_cap}
Cw_db1n      db1n     vss {wire_cap}
Cw_db2       db2      vss {wire_cap}
Cw_db2n      db2n     vss {wire_cap}
Cw_m2p       m2p      vss {wire_cap}
Cw_mc0m      mc0m     vss {wire_cap}
Cw_mc0n      mc0n     vss {wire_cap}
Cw_mc1n      mc1n     vss {wire_cap}
Cw_mcb_0     mcb_0    vss {wire_cap}
Cw_mcb_1     mcb_1    vss {wire_cap}
Cw_mcb_2     mcb_2    vss {wire_cap}
Cw_mod2      mod2     vss {wire_cap}
Cw_q1_0      q1_0     vss {wire_cap}
Cw_q1_1      q1_1     vss {wire_cap}
Cw_q1_2      q1_2     vss {wire_cap}
Cw_q1b_0     q1b_0    vss {wire_cap}
Cw_q1b_0n    q1b_0n   vss {wire_cap}
Cw_q1b_1     q1b_1    vss {wire_cap}
Cw_q1b_1n    q1b_1n   vss {wire_cap}
Cw_q1b_2     q1b_2    vss {wire_cap}
Cw_q1b_2n    q1b_2n   vss {wire_cap}
Cw_q2_0      q2_0     vss {wire_cap}
Cw_q2_0n     q2_0n    vss {wire_cap}
Cw_q2_1      q2_1     vss {wire_cap}
Cw_q2_1n     q2_1n    vss {wire_cap}
Cw_q2_2      q2_2     vss {wire_cap}
Cw_q2_2n     q2_2n    vss {wire_cap}
Cw_q2b_0     q2b_0    vss {wire_cap}
Cw_q2b_1     q2b_1    vss {wire_cap}
Cw_q2b_2     q2b_2    vss {wire_cap}
Cw_rst       rst      vss {wire_cap}
Cw_sel       sel      vss {wire_cap}
Cw_selb      selb     vss {wire_cap}
Cw_sl0n      sl0n     vss {wire_cap}
Cw_t1        t1       vss {wire_cap}
Cw_t1n       t1n      vss {wire_cap}
Cw_t2        t2       vss {wire_cap}
Cw_t2n       t2n      vss {wire_cap}

.ends divider

* ------------------------------------------------------------------------------
* Feedback output driver
* ------------------------------------------------------------------------------
* fb = q and armed. The TDC's centre threshold follows the difference of the
* edges at its two ports, so fb must reach the TDC with about the edge of the
* reference (datasheet, section 2.1) while it also drives the logic's clk_fb
* input. A subcircuit of its own, so that the TDC benches drive the TDC's fb
* port through it.

.subckt divider_output vdd vss q armed fb
Nfbap1     fbb      q        vdd      vdd  pmos_lvt   l=20n nfin=1     $ min: leaves the load on q1_2 as it was
Nfbap2     fbb      armed    vdd      vdd  pmos_lvt   l=20n nfin=1
Nfban1     fbb      q        fban     vss  nmos_lvt   l=20n nfin=1
Nfban2     fban     armed    vss      vss  nmos_lvt   l=20n nfin=1
Nfb1p      fb1      fbb      vdd      vdd  pmos_lvt   l=20n nfin=2     $ taper of about 2 a stage up to the last
Nfb1n      fb1      fbb      vss      vss  nmos_lvt   l=20n nfin=2
Nfb2p      fb2      fb1      vdd      vdd  pmos_lvt   l=20n nfin=4
Nfb2n      fb2      fb1      vss      vss  nmos_lvt   l=20n nfin=4
Nfbop      fb       fb2      vdd      vdd  pmos_lvt   l=20n nfin=8     $ brings the fb edge at the TDC near the reference's
Nfbon      fb       fb2      vss      vss  nmos_lvt   l=20n nfin=8
Cw_fban    fban     vss {wire_cap}
Cw_fbb     fbb      vss {wire_cap}
Cw_fb1     fb1      vss {wire_cap}
Cw_fb2     fb2      vss {wire_cap}
.ends divider_output
