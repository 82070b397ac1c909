# ==============================================================================
# report.tcl  slack and power of the routed logic by corner
# ==============================================================================
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
    puts "corner $corner"
    puts [format "setup slack %.2f" [sta::worst_slack -max -corner $corner]]
    puts [format "hold slack %.2f" [sta::worst_slack -min -corner $corner]]
    report_power -corner $corner -digits 4
}
puts "report done"
