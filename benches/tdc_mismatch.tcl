# ==============================================================================
# tdc_mismatch.tcl  TDC thresholds over fixed mismatch seeds
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib tdc_search.tcl]

set corner [spice::corner]

# ------------------------------------------------------------------------------
# Seeds and code
# ------------------------------------------------------------------------------

# Code 22 lies in the range that tracking uses. Every seed draws an offset
# for each transistor of the TDC, the fixture's drivers stay nominal.
set code  22
set seeds {}
for {set index 1} {$index <= 32} {incr index} {
    lappend seeds [format "mismatch_%02d" $index]
}

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

# The centre is searched at the 1 ps step of the nominal searches, because
# at 2.5 ps a seed's centre threshold moves by up to 0.2 ps. The side
# arbiters carry no limit and are searched at 2.5 ps, and the edges come at
# 20 ps. Their deviations compare with a nominal search made alike. The
# nominal search gives each arbiter's threshold less its tap prediction,
# which centres the seeds' windows. Its brackets are 0.075 ps for the centre
# and 0.15 ps for the others, and those of a seed 0.1 ps for the centre and
# 0.8 ps for the others. A search that does not bracket runs again at twice
# the width with one more halving, which keeps its brackets on the same grid
# and so gives the threshold that the wider window gives. The nominal
# windows are 1.2 ps wide, because those thresholds lie up to 0.55 ps above
# the prediction. A seed's centre window is 1.6 ps wide, which holds every
# centre at tt and ff and all but a few at ss, where they lie up to 0.9 ps
# off. The side windows stay at 3.2 ps, two probes being the fewest that
# bracket a threshold.
#
# Every probe solves the same operating point, where Newton iteration from
# zero fails after 100 tries and source stepping then converges. noopiter
# goes to source stepping at once, which takes a fifth off a centre probe
# and a third off a side probe, and moves the node voltages by less than
# 0.1 nV.
set common [dict create edge 20e-12 tap_stop 220e-12 coarse {lo hi flag} options noopiter]
lassign [tdc::search_bias $corner $code {lo mid hi flag} nominal \
    [dict merge $common {window 0.6e-12 halvings {mid 4 lo 3 hi 3 flag 3} widen 2}]] nominal bias
set tres [expr {([dict get $nominal hi] - [dict get $nominal lo]) / 2.0}]

set settings [dict merge $common [dict create window {mid 0.8e-12 lo 1.6e-12 hi 1.6e-12 flag 1.6e-12} \
    halvings {mid 4 lo 2 hi 2 flag 2} bias $bias widen 3]]
set found    [tdc::seeded_thresholds $corner [list $code] {lo mid hi flag} $seeds seeds $settings]

# Deviations from the nominal places around each seed's own centre: lo at
# -Tres, hi at +Tres and flag at +2 Tres, Tres being the nominal spacing
set places {lo -1.0 hi 1.0 flag 2.0}
foreach name {centre lo hi flag} {
    set deviation($name) [dict create]
}
foreach seed $seeds {
    set result [dict get $found $seed $code]
    set mid    [dict get $result mid]
    dict set deviation(centre) $seed $mid
    dict for {output place} $places {
        dict set deviation($output) $seed [expr {[dict get $result $output] - $mid - $place * $tres}]
    }
    puts [format "seed %s  lo %+7.3f  mid %+7.3f  hi %+7.3f  flag %+7.3f ps" $seed \
        [dict get $result lo] $mid [dict get $result hi] [dict get $result flag]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# The centre offset is the whole mid threshold of each seed, the nominal
# offset of the arbiter included, because no trim removes either.
proc seed_number {seed} {
    return [scan [string range $seed [string length mismatch_] end] %d]
}

figure tres_nominal_ps    $tres
figure offset_nominal_ps  [dict get $nominal mid]
lassign [mismatch::worst $deviation(centre)] seed value
figure offset_worst_ps    [expr {abs($value)}]
figure offset_worst_seed  [seed_number $seed]
puts "worst centre seed $seed"
foreach output {lo hi flag} {
    lassign [mismatch::worst $deviation($output)] seed value
    figure ${output}_deviation_worst_ps   $value
    figure ${output}_deviation_worst_seed [seed_number $seed]
    puts "worst $output seed $seed"
}
figure cpu_s              [spice::cpu_seconds]
