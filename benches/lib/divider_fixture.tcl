# ==============================================================================
# divider_fixture.tcl  divider test deck with ring and logic stand-ins
# ==============================================================================

# run rises at 50 ps, and the first clk edge reaches the divider about 35 ps
# later, as the ring's first edge does after the reference fires it
namespace eval divider {
    variable run_ps   50.0
    variable clock_ps 75.0
    variable vectors  {v(clk) v(fb) v(sd) v(run)}
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

# PWL source
proc divider::pwl_source {name net points} {
    set lines [list "$name $net 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.3fp %s" $time $value]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Sources for a list of starts, each a dict of run, clock (the first clk pulse,
# in ps), ratio and edges (rising clk edges, 0 until the end of the run). A
# start with edges stops like the ring: run falls a quarter period after the
# last clk edge, while clk is high, and clk then falls and stays low. The
# ratio changes halfway to the next start. All edges take 15 ps.
proc divider::sources {starts period_ps stop_ps} {
    set clock {0 0}
    set run   {0 0}
    set bits  [list {0 0} {0 0} {0 0}]
    set change 20.0
    set fall 0.0
    foreach start $starts {
        set rise [dict get $start run]
        if {$fall > 0.0} {
            set change [expr {($fall + $rise) / 2.0}]
        }
        set code [expr {[dict get $start ratio] - 8}]
        for {set bit 0} {$bit < 3} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? "{vdd}" : 0}]
            lset bits $bit [concat [lindex $bits $bit] [list $change [lindex [lindex $bits $bit] end] [expr {$change + 15.0}] $level]]
        }

        lappend run $rise 0 [expr {$rise + 15.0}] {{vdd}}

        set edges [dict get $start edges]
        if {$edges == 0} {
            set edges [expr {int(ceil(($stop_ps - [dict get $start clock]) / $period_ps))}]
        }
        for {set k 0} {$k < $edges} {incr k} {
            set time [expr {[dict get $start clock] + $k * $period_ps}]
            lappend clock $time 0 [expr {$time + 15.0}] {{vdd}} \
                [expr {$time + $period_ps / 2.0}] {{vdd}} [expr {$time + $period_ps / 2.0 + 15.0}] 0
        }

        if {[dict get $start edges] > 0} {
            set fall [expr {$time + $period_ps / 4.0}]
            lappend run $fall {{vdd}} [expr {$fall + 15.0}] 0
        }
    }

    set text [list [divider::pwl_source vclock clock_source $clock] [divider::pwl_source vrun run_source $run]]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend text [divider::pwl_source vp$bit p${bit}_source [lindex $bits $bit]]
    }
    return [join $text \n]
}

proc divider::single_start {ratio} {
    variable run_ps
    variable clock_ps
    return [list [dict create run $run_ps clock $clock_ps ratio $ratio edges 0]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The drivers and the fb and sd loads (a TDC input of about 3 fF and logic
# inputs) have their own supply, so vdd feeds the divider alone.
proc divider::deck {dir name frequency stop_ps starts power_window {step 2p}} {
    set period_ps [expr {1000.0 / $frequency}]
    set map [list \
        @SOURCES@ [divider::sources $starts $period_ps $stop_ps] \
        @STOP@    [format %.3f $stop_ps] \
        @STEP@    $step]
    set body [string map $map {
.subckt bench_inverter vdd vss in out fins=3
Np       out in vdd vdd pmos_lvt l=20n nfin={fins}
Nn       out in vss vss nmos_lvt l=20n nfin={fins}
.ends bench_inverter

* supplies
vdivider vdd_divider 0 {vdd}
vbench   vdd_bench   0 {vdd}

* ring output stand-in, run and ratio from the ring and the logic
@SOURCES@

rclock   clock_source clock_drive {1000*res_scale}
xclock1  vdd_bench 0 clock_drive  clock_middle bench_inverter
xclock2  vdd_bench 0 clock_middle clk          bench_inverter
rrun     run_source run {1000*res_scale}
rp0      p0_source  p0 {1000*res_scale}
rp1      p1_source  p1 {1000*res_scale}
rp2      p2_source  p2 {1000*res_scale}

xdivider vdd_divider 0 clk run p0 p1 p2 fb sd divider

* TDC and logic inputs
xtdc     vdd_bench 0 fb fb_tdc   bench_inverter fins=12
xfblogic vdd_bench 0 fb fb_logic bench_inverter fins=4
xsdlogic vdd_bench 0 sd sd_logic bench_inverter fins=4

cw_drive clock_drive  0 {wire_cap}
cw_mid   clock_middle 0 {wire_cap}
cw_clk   clk 0 {wire_cap}
cw_run   run 0 {wire_cap}
cw_fb    fb  0 {wire_cap}
cw_sd    sd  0 {wire_cap}

.options method=trap
.tran @STEP@ @STOP@p 0 @STEP@
}]
    # A measure in the deck slows the transient markedly, so the power is
    # measured in the control block after the run.
    append body ".control\nrun\n"
    if {[llength $power_window] == 2} {
        lassign $power_window from to
        append body [format "meas tran supply avg i(vdivider) from=%.3fp to=%.3fp\n" $from $to]
    }
    append body "wrdata [file join $dir $name.dat] $divider::vectors\n.endc\n"
    return $body
}

proc divider::waves {dir name} {
    return [spice::read_wrdata [file join $dir $name.dat] {clk fb sd run}]
}
