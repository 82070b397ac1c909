# ==============================================================================
# reference.tcl  reference driver of the benches
# ==============================================================================

namespace eval reference {}

# The reference edge that woltile is specified for (datasheet, section 2.1):
# a source through the 500 Ohm output resistance of a clock buffer and two
# LVT inverters of 4 and 8 fins on supply, with a wire load on each net. The
# loop decks and the TDC fixture drive ref through it.
proc reference::driver {source out supply ground} {
    set lines {}
    lappend lines [format "Rref_source %-8s %-8s 500" $source ref_a]
    foreach {name in drive fins} [list first ref_a ref_b 4 last ref_b $out 8] {
        lappend lines \
            [format "Nref_%s_p %-8s %-8s %-8s %-8s pmos_lvt  l=20n nfin=%d" $name $drive $in $supply $supply $fins] \
            [format "Nref_%s_n %-8s %-8s %-8s %-8s nmos_lvt  l=20n nfin=%d" $name $drive $in $ground $ground $fins]
    }
    foreach net [list ref_a ref_b $out] {
        lappend lines [format "Cw_drv_%-8s %-8s %-8s {wire_cap}" $net $net $ground]
    }
    return [join $lines \n]
}
