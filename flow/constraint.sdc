# ==============================================================================
# constraint.sdc  clocks and port budgets of woltile_ctrl
# ==============================================================================
# Times in ps, loads in fF.

current_design woltile_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# clk_fb is bounded by the band search (ratio 15, below 750 MHz at every
# corner) and clk_sd by the ring's top frequency over four (6.2 GHz).
set ref_period 2500
set fb_period  1250
set sd_period  640

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_fb  -period $fb_period  [get_ports clk_fb]
create_clock -name clk_sd  -period $sd_period  [get_ports clk_sd]

set_clock_uncertainty 20 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------
# The band count and the sigma-delta level cross on handshakes whose data is
# held for at least two periods of the receiving clock. Each crossing keeps a
# bound of one receiving period and no hold check.
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks clk_fb]  -to [get_clocks clk_ref]
set_max_delay $fb_period  -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_max_delay $sd_period  -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_sd]
set_false_path -hold -from [get_clocks clk_fb]  -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_sd]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
set tdc_inputs      [get_ports {tdc_lo tdc_mid tdc_hi tdc_flag}]
set register_inputs [get_ports {reg_address* reg_write_data* reg_write}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]

# The TDC decisions settle 45 to 150 ps after the rising reference edge and
# are captured on its falling edge.
set_input_delay -clock clk_ref -max 250 $tdc_inputs
set_input_delay -clock clk_ref -min 40  $tdc_inputs

set_input_delay -clock clk_ref -max 1000 $register_inputs
set_input_delay -clock clk_ref -min 50   $register_inputs

# The reset asserts asynchronously and is released through a synchroniser
# in each clock domain.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set ref_outputs [get_ports {reg_read_data* band* fine* ratio* tres* dco_arm start_trim* locked gear* code* fine_word* cal_busy cal_fail}]

set_load 5 [all_outputs]

set_output_delay -clock clk_ref -max 500 $ref_outputs
set_output_delay -clock clk_ref -min 0   $ref_outputs
set_output_delay -clock clk_sd  -max 100 [get_ports dither]
set_output_delay -clock clk_sd  -min 0   [get_ports dither]
