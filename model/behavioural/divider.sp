* ==============================================================================
* divider.sp  behavioural divide by 8 to 15 with clk/4
* ==============================================================================

.subckt divider vdd vss clk run p0 p1 p2 fb sd
+ params: first=0

* ratio, N = 8 + 4*p2 + 2*p1 + p0
bratio ratio vss v = 8 + 4*u(v(p2) - 0.5*vdd) + 2*u(v(p1) - 0.5*vdd) + u(v(p0) - 0.5*vdd)

* counter and outputs
ncore vdd vss clk run ratio fb sd divider_core first={first}
.model divider_core divider_core
.ends divider
