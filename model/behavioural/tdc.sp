* ==============================================================================
* tdc.sp  behavioural four-arbiter TDC with Tres code
* ==============================================================================

.subckt tdc vdd vss ref fb tres0 tres1 tres2 tres3 tres4 tres5 tres6 lo mid hi flag clk_ref
+ params: tres0_ps=1.0 tres_step_ps=0.14
+         offset_lo_ps=0 offset_mid_ps=0 offset_hi_ps=0 offset_flag_ps=0
+         tau_o=40p tedge=25p tclk=20p

* Tres code
.func bit(x) {u(x - 0.5*vdd)}
bcode code vss v = bit(v(tres0)) + 2*bit(v(tres1)) + 4*bit(v(tres2)) + 8*bit(v(tres3))
+                 + 16*bit(v(tres4)) + 32*bit(v(tres5)) + 64*bit(v(tres6))

* thresholds (ps)
btres tres    vss v = tres0_ps + v(code)*tres_step_ps
blo   th_lo   vss v = -v(tres) + offset_lo_ps
bmid  th_mid  vss v = offset_mid_ps
bhi   th_hi   vss v = v(tres) + offset_hi_ps
bflag th_flag vss v = 2*v(tres) + offset_flag_ps

* arbiters and clk_ref
ncore vdd vss ref fb th_lo th_mid th_hi th_flag lo mid hi flag clk_ref tdc_core
+ tau_o={tau_o} tedge={tedge} tclk={tclk}
.model tdc_core tdc_core
.ends tdc
