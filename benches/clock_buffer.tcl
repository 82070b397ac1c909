# ==============================================================================
# clock_buffer.tcl  tile clock buffer at 6.0 GHz into 100 fF
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner]
set period_ps [expr {1000.0 / 6.0}]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The input comes from a pulse through 1 kOhm and two inverters on their own
# supply, so that only the buffer draws from vdd_buffer. Edges and duty are
# taken in the tenth and eleventh cycles, power over cycles 7 to 15.

set half [format %.3f [expr {$period_ps / 2.0 - 15.0}]]
set from [format %.3f [expr {6.0 * $period_ps + 100.0}]]
set to   [format %.3f [expr {$from + 9.0 * $period_ps}]]
set stop [format %.3f [expr {$to + 100.0}]]

set body [string map [list @PERIOD@ [format %.3f $period_ps] @HALF@ $half @FROM@ $from @TO@ $to @STOP@ $stop] {
.subckt bench_inverter vdd vss in out
Np       out in vdd vdd pmos_lvt l=20n nfin=3
Nn       out in vss vss nmos_lvt l=20n nfin=3
.ends bench_inverter

* supplies
vbuffer  vdd_buffer  0 {vdd}
vdriver  vdd_driver  0 {vdd}

* ring output stand-in
vpulse   source      0 pulse(0 {vdd} 100p 15p 15p @HALF@p @PERIOD@p)
rsource  source      drive {1000*res_scale}
xdrive1  vdd_driver  0 drive  middle bench_inverter
xdrive2  vdd_driver  0 middle osc    bench_inverter
cw_osc   osc         0 {wire_cap}

* buffer and tile clock load
xbuffer  vdd_buffer  0 osc clk_out clock_buffer
cload    clk_out     0 {100f*cap_scale}

.options method=trap
.tran 1p @STOP@p 0 @step@

.meas tran rise1  trig v(clk_out) val={0.2*vdd} rise=10 targ v(clk_out) val={0.8*vdd} rise=10
.meas tran rise2  trig v(clk_out) val={0.2*vdd} rise=11 targ v(clk_out) val={0.8*vdd} rise=11
.meas tran fall1  trig v(clk_out) val={0.8*vdd} fall=10 targ v(clk_out) val={0.2*vdd} fall=10
.meas tran fall2  trig v(clk_out) val={0.8*vdd} fall=11 targ v(clk_out) val={0.2*vdd} fall=11
.meas tran up1    when v(clk_out)={0.5*vdd} rise=10
.meas tran down1  when v(clk_out)={0.5*vdd} fall=10
.meas tran up2    when v(clk_out)={0.5*vdd} rise=11
.meas tran down2  when v(clk_out)={0.5*vdd} fall=11
.meas tran up3    when v(clk_out)={0.5*vdd} rise=12
.meas tran supply avg i(vbuffer) from=@FROM@p to=@TO@p
}]

set log [spice::run_tried $corner clock_buffer [spice::steps_from 1e-12] $body]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach name {rise1 rise2 fall1 fall2 up1 down1 up2 down2 up3 supply} {
    set value($name) [spice::value $log $name]
}

# The output is in phase with the input, so each high time must sit inside
# its own period.
set duty {}
foreach k {1 2} {
    set next [expr {$k + 1}]
    set high [expr {$value(down$k) - $value(up$k)}]
    set cycle [expr {$value(up$next) - $value(up$k)}]
    if {$high <= 0 || $high >= $cycle} {
        error "clock_buffer: output edges out of order (high $high s, period $cycle s)"
    }
    if {abs($cycle * 1e12 - $period_ps) > 2.0} {
        error "clock_buffer: output period [expr {$cycle * 1e12}] ps, expected $period_ps ps"
    }
    lappend duty [expr {100.0 * $high / $cycle}]
}

set vdd [dict get $corner vdd]
set duty_pct [tcl::mathfunc::max {*}$duty]
if {abs([tcl::mathfunc::min {*}$duty] - 50.0) > abs($duty_pct - 50.0)} {
    set duty_pct [tcl::mathfunc::min {*}$duty]
}
set rise_ps [expr {1e12 * max($value(rise1), $value(rise2))}]
set fall_ps [expr {1e12 * max($value(fall1), $value(fall2))}]
set power_mw [expr {-1e3 * $value(supply) * $vdd}]

puts [format "duty_pct = %.2f" $duty_pct]
puts [format "rise_ps = %.2f" $rise_ps]
puts [format "fall_ps = %.2f" $fall_ps]
puts [format "buffer_power_mw = %.4f" $power_mw]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
