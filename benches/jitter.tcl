# ==============================================================================
# jitter.tcl  jitter estimate of the loop at 6.0 GHz
# ==============================================================================

set here [file dirname [info script]]
set root [file dirname [file normalize $here]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib dco_fixture.tcl]
source [file join $here lib jitter_decks.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]
set target 6.0e9

# ------------------------------------------------------------------------------
# Check of the chain from current noise to phase noise
# ------------------------------------------------------------------------------
# With WOLTILE_JITTER_CHECK naming the jitter_run.txt of an earlier run, the
# bench only runs that ring at its codes with injected noise and leaves the
# comparison to python3 -m budget.noise_check. The noise is a white current
# into one ring node, or with WOLTILE_JITTER_GROUP the white noise of one
# device group of that run (ring, band), each device with its own draw into
# the held nodes it reaches, scaled up. Either gives about -76 dBc/Hz at 1
# MHz, over 20 dB above the ring's own noise. It starts after 1 ns and is
# held for a fiftieth of a period, because ngspice shortens the step at each
# of its breakpoints. WOLTILE_JITTER_SEED sets the draw. The group runs take
# the kicked ring's 100 steps a cycle, so that the ring keeps the period
# that its noise tables follow.

if {[info exists ::env(WOLTILE_JITTER_CHECK)]} {
    set earlier [dict create]
    set handle [open $::env(WOLTILE_JITTER_CHECK) r]
    foreach line [split [read $handle] \n] {
        if {[llength $line] >= 2} {
            dict set earlier [lindex $line 0] [lrange $line 1 end]
        }
    }
    close $handle
    set node    [expr {[info exists ::env(WOLTILE_JITTER_NODE)] ? $::env(WOLTILE_JITTER_NODE) : "ring2"}]
    set seed    [expr {[info exists ::env(WOLTILE_JITTER_SEED)] ? $::env(WOLTILE_JITTER_SEED) : 1}]
    set period  [expr {1.0 / [dict get $earlier f_ring_hz]}]
    set cycles  180
    set sigma   0.18e-3
    set hold    [expr {$period / 50.0}]
    set stop    [expr {1.0e-9 + $cycles * $period}]
    set codes   [list [dict get $earlier band] [dict get $earlier fine]]
    if {[info exists ::env(WOLTILE_JITTER_GROUP)]} {
        set group $::env(WOLTILE_JITTER_GROUP)
        set lines [file join $dir jitter_group_$group.inc]
        cd $root
        set planned [exec python3 -m budget.noise_check --plan $::env(WOLTILE_JITTER_CHECK) $group $hold 1.0e-9 $lines 2>@stderr]
        if {![regexp -line {^plan = (\S+)$} $planned -> plan] || ![regexp -line {^vectors = (.+)$} $planned -> vectors]} {
            error "jitter: no plan for group $group: $planned"
        }
        set data [jitter::group_transient $corner jitter_group $codes $stop [expr {$period / 100.0}] $lines $vectors $seed]
        set fields [list group $group plan $plan]
    } else {
        set data [jitter::noisy_transient $corner jitter_noisy $codes $stop [expr {$period / 200.0}] \
            $node $sigma $hold 1.0e-9 $seed]
        set fields [list node $node sigma_a $sigma]
    }
    set handle [open [file join $dir jitter_check.txt] w]
    foreach {name value} [concat [list earlier_run $::env(WOLTILE_JITTER_CHECK) seed $seed] $fields \
            [list hold_s $hold settle_s 1.0e-9 cycles $cycles edge_level [expr {$vdd / 2.0}] waves $data]] {
        puts $handle "$name $value"
    }
    close $handle
    puts "noise_check_run = [file join $dir jitter_check.txt]"
    puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
    exit 0
}

# ------------------------------------------------------------------------------
# Codes at 6.0 GHz
# ------------------------------------------------------------------------------
# Bands at fine code 32 bracket the target, three codes far apart place it
# in the chosen band, and three codes four loads apart around it give the
# local fine gain, as in the dco bench.

set bands {20 28 36 44 52 60}
set codes {}
foreach band $bands {
    lappend codes [list $band 32 0 [expr {[llength $codes] ? 300e-12 : 800e-12}] 0.9e-9]
}
set segments [dco::timed $codes]
set band_f [dco::segment_frequencies [dco::code_run $corner jitter_bands $segments 2.5e-12] $vdd $segments]

set band -1
foreach low [lrange $bands 0 end-1] high [lrange $bands 1 end] \
        f_low [lrange $band_f 0 end-1] f_high [lrange $band_f 1 end] {
    if {$f_low <= $target && $target <= $f_high} {
        set band [expr {int(round($low + ($high - $low) * ($target - $f_low) / ($f_high - $f_low)))}]
    }
}
if {$band < 0} {
    error "jitter: no band brackets [expr {$target / 1e9}] GHz at fine code 32 ([join [lmap f $band_f {format %.3f [expr {$f / 1e9}]}]] GHz)"
}

set segments [dco::timed [list [list $band 16 0 800e-12 0.9e-9] [list $band 32 0 300e-12 0.9e-9] [list $band 48 0 300e-12 0.9e-9]]]
lassign [dco::segment_frequencies [dco::code_run $corner jitter_span $segments 2.5e-12] $vdd $segments] f16 f32 f48
set fine [expr {int(round(32 + 16.0 * ($f32 - $target) / ($f32 - $f48)))}]
if {$f16 <= $f48 || $fine < 4 || $fine > 59} {
    error "jitter: band $band does not reach [expr {$target / 1e9}] GHz inside fine codes 4 to 59 ([format %.3f/%.3f/%.3f [expr {$f16 / 1e9}] [expr {$f32 / 1e9}] [expr {$f48 / 1e9}]] GHz at 16/32/48)"
}

set segments [dco::timed [list \
    [list $band [expr {$fine - 4}] 0 800e-12 1.2e-9] \
    [list $band $fine              0 300e-12 1.2e-9] \
    [list $band [expr {$fine + 4}] 0 300e-12 1.2e-9]]]
lassign [dco::segment_frequencies [dco::code_run $corner jitter_fine $segments 1e-12] $vdd $segments] f_before f_ring f_after
set fine_gain [expr {($f_before - $f_after) / 8.0}]
if {$fine_gain <= 0} {
    error "jitter: fine loads do not lower the frequency in band $band"
}
set period [expr {1.0 / $f_ring}]

# ------------------------------------------------------------------------------
# Kicked ring
# ------------------------------------------------------------------------------
# Ring nodes take 2 fC against about 450 fC of swing, and vring 100 fC
# against its 20 pF. The unkicked opening cycles from 0.6 ns are the
# reference, and the unkicked tail checks that its period held. Two ring1
# kicks are repeated at once at twice the charge to show linearity, before
# the ring drifts from the planned phase. Kicks go into every other cycle,
# because the edges settle one period after a kick. The kicked ring runs at
# 100 steps a cycle, which lowered the estimate by 0.03 to 0.05 dB against
# 200.

set kicks {}
foreach {node count charge} {ring1 16 2e-15 ring2 16 2e-15 ring3 16 2e-15 vring 4 100e-15} {
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend kicks [list $node $charge [expr {($slot + 0.5) / $count}]]
        if {$node eq "ring1" && $slot in {2 10}} {
            lappend kicks [list $node [expr {2.0 * $charge}] [expr {($slot + 0.5) / $count}]]
        }
    }
}
set opening_from 0.6e-9
set first     2.0e-9
set plan [jitter::kick_plan $first $period 2 $kicks]
set stop [expr {[lindex $plan end 0] + 8 * $period}]
set step [expr {$period / 100.0}]
set kicked [jitter::transient $corner jitter_kicked [list $band $fine] $stop $step $plan]
jitter::write_plan [file join $dir jitter_kicks.txt] $plan

# ------------------------------------------------------------------------------
# Noise at frozen points of the cycle
# ------------------------------------------------------------------------------
# 16 even instants over the cycle that starts at the first osc rising edge
# after the start of the opening cycles, and two beside every mid-swing
# crossing of a ring node, a fiftieth of a cycle each side, where the
# sensitivity and the driving device's noise change fastest.

set times [dict get $kicked time]
set edge ""
foreach rise [measure::crossings $times [dict get $kicked v(osc)] [expr {$vdd / 2.0}] rise] {
    if {$rise > $opening_from} {
        set edge $rise
        break
    }
}
if {$edge eq "" || $edge + $period > $first} {
    error "jitter: no whole unkicked cycle in the opening cycles"
}
set phases [jitter::frozen_phases $times $kicked $edge $period 16 0.02]
set noise_path [file join $dir jitter_noise.txt]
set handle [open $noise_path w]
puts $handle "# phase node device total_a2hz flicker_a2hz (at 1 MHz)"
foreach phase $phases {
    set point [lsearch -exact $phases $phase]
    set index [lsearch -sorted -real -bisect $times [expr {$edge + $phase * $period}]]
    set levels {}
    foreach node [concat $jitter::forced $jitter::fixed $jitter::held] {
        dict set levels $node [lindex [dict get $kicked v(xdco.$node)] $index]
    }
    dict set levels run [lindex [dict get $kicked v(run)] $index]
    if {$point == 0} {
        set levels_zero $levels
    }
    foreach row [jitter::frozen_deck $corner [format jitter_frozen%02d $point] [list $band $fine] $levels] {
        puts $handle [format "%.4f %s %s %.6e %.6e" $phase {*}$row]
    }
}
close $handle

set devices {}
foreach row [jitter::frozen_noise vring [spice::text [file join $dir jitter_frozen00.vring.noise]]] {
    if {[regexp {\.xbias\.} [lindex $row 1]]} {
        lappend devices [lindex $row 1]
    }
}
if {[llength $devices] == 0} {
    error "jitter: no bias device in the noise at vring"
}
set bias_path [file join $dir jitter_bias.txt]
set handle [open $bias_path w]
puts $handle "# frequency_hz device density_a2hz (into vring at phase 0)"
foreach row [jitter::bias_sweep $corner jitter_bias [list $band $fine] $levels_zero $devices] {
    puts $handle [format "%.6e %s %.6e" {*}$row]
}
close $handle

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

set handle [open [file join $dir jitter_run.txt] w]
puts $handle "corner [dict get $corner corner]"
foreach {name value} [list band $band fine $fine f_ring_hz $f_ring fine_gain_hz $fine_gain \
        vdd $vdd edge_level [expr {$vdd / 2.0}] opening_from_s $opening_from frozen_edge_s $edge \
        temperature_c [dict get $corner temp] netlist [dict get $corner netlist] \
        kicked [file join $dir jitter_kicked.txt] \
        kicks [file join $dir jitter_kicks.txt] noise $noise_path bias $bias_path] {
    puts $handle "$name $value"
}
close $handle

cd $root
puts [exec python3 -m budget.bench [file join $dir jitter_run.txt] 2>@stderr]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
