# ==============================================================================
# tdc_search.tcl  arbiter thresholds of the TDC by bisection
# ==============================================================================

namespace eval tdc {
    variable window   100e-12
    variable halvings 12
    variable edge     150e-12
    variable ramp     15e-12
    variable length   500e-12

    # See the tdc bench: these options keep latch decisions from stopping
    # the run, and source stepping finds the operating point at once.
    variable options  ".options abstol=1e-10 chgtol=1e-16 rshunt=1e9 gminsteps=0"
}

# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

# ref and fb through two inverters each, the code bits through 1 kOhm, and
# the logic inputs as loads. The output latches start at 0, because left to
# the operating point they sit at their metastable point.
proc tdc::fixture {vdd} {
    set lines [list \
        ".param dt=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0" \
        "vbench      vdd         0  {vdd}" \
        "vtdc        vdd_tdc     0  {vdd}" \
        "vref_source ref_source  0  pwl(0 0 $tdc::edge 0 [expr {$tdc::edge + $tdc::ramp}] $vdd)" \
        "vfb_source  fb_source   0  pwl(0 0 {$tdc::edge+dt} 0 {$tdc::edge+dt+$tdc::ramp} $vdd)"]
    foreach side {ref fb} {
        foreach {stage out in nfin} [list first ${side}_driver ${side}_source 2 last $side ${side}_driver 1] {
            lappend lines \
                "n${side}_${stage}_p $out $in vdd vdd pmos_lvt l=20n nfin=$nfin" \
                "n${side}_${stage}_n $out $in 0   0   nmos_lvt l=20n nfin=$nfin"
        }
        lappend lines "cw_${side}_driver ${side}_driver 0 {wire_cap}" "cw_$side $side 0 {wire_cap}"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines \
            "vtres${bit}_source tres${bit}_source 0 {bit$bit}" \
            "rtres$bit tres${bit}_source tres$bit {1e3*res_scale}" \
            "cw_tres$bit tres$bit 0 {wire_cap}"
    }
    lappend lines "xtdc vdd_tdc 0 ref fb tres0 tres1 tres2 tres3 tres4 tres5 tres6 lo mid hi flag clk_ref tdc"
    set nodes {}
    foreach output {lo mid hi flag} {
        lappend nodes "v($output)=0" "v(xtdc.${output}_bar)=$vdd"
        lappend lines "c${output}_input $output 0 {0.5e-15*cap_scale}" "cw_$output $output 0 {wire_cap}"
    }
    lappend lines "cclock_input clk_ref 0 {5e-15*cap_scale}" "cw_clk_ref clk_ref 0 {wire_cap}"
    lappend lines ".ic [join $nodes]"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# dt (ps) at which each output changes from 0 to 1, for each code, as a dict
# of code and output. Every search bisects dt over +-100 ps, one edge pair a
# run, and must see both decisions.
proc tdc::thresholds {corner codes outputs} {
    set vdd  [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "Tres code '$code' is not 0 to 127"
        }
    }
    foreach output $outputs {
        if {$output ni {lo mid hi flag}} {
            error "no TDC output '$output'"
        }
    }

    set control [list "let half = $half"]
    foreach code $codes {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend control "alterparam bit$bit = [expr {(($code >> $bit) & 1) * $vdd}]"
        }
        foreach output $outputs {
            lappend control \
                "let low = [expr {-$tdc::window}]" \
                "let high = $tdc::window" \
                "let seen_zero = 0" \
                "let seen_one = 0" \
                "let count = 0" \
                "while count < $tdc::halvings" \
                "  let probe = (low + high) / 2" \
                "  alterparam dt = \$&probe" \
                "  reset" \
                "  tran 1p $tdc::length 0 @step@" \
                "  let level = v($output)\[length(time) - 1\]" \
                "  if level gt half" \
                "    let high = probe" \
                "    let seen_one = 1" \
                "  else" \
                "    let low = probe" \
                "    let seen_zero = 1" \
                "  end" \
                "  let count = count + 1" \
                "end"
            foreach {seen end test} {seen_one high gt seen_zero low le} {
                lappend control \
                    "if $seen eq 0" \
                    "  alterparam dt = \$&$end" \
                    "  reset" \
                    "  tran 1p $tdc::length 0 @step@" \
                    "  let level = v($output)\[length(time) - 1\]" \
                    "  if level $test half" \
                    "    let $seen = 1" \
                    "  end" \
                    "end"
            }
            lappend control "echo search $code $output \$&low \$&high \$&seen_zero \$&seen_one"
        }
    }

    set log [spice::run_tried $corner tdc_thresholds [join [list \
        [tdc::fixture $vdd] $tdc::options ".control" [join $control \n] ".endc"] \n] 2.5e-12]

    set result {}
    foreach code $codes {
        foreach output $outputs {
            if {![regexp -line "^search $code $output (\\S+) (\\S+) (\\S+) (\\S+)" $log -> low high zero one]} {
                error "threshold search of $output at code $code left no result"
            }
            if {!$zero || !$one} {
                error [format "threshold search of %s at code %d did not bracket in \[%.3f, %.3f\] ps" \
                    $output $code [expr {$low * 1e12}] [expr {$high * 1e12}]]
            }
            dict set result $code $output [expr {($low + $high) / 2.0 * 1e12}]
        }
    }
    return $result
}
