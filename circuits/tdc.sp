* ==============================================================================
* tdc.sp  two-bit mid-rise time-to-digital converter with flag
* ==============================================================================

.subckt tdc vdd vss ref fb tres0 tres1 tres2 tres3 tres4 tres5 tres6 lo mid hi flag clk_ref

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
Nref_in_p           ref_bar         ref             vdd             vdd  pmos_lvt  l=20n  nfin=4         $ centre offset against port load
Nref_in_n           ref_bar         ref             vss             vss  nmos_lvt  l=20n  nfin=4
Nref_drive_p        ref_mid         ref_bar         vdd             vdd  pmos_lvt  l=20n  nfin=12        $ centre offset, two cells and an arbiter
Nref_drive_n        ref_mid         ref_bar         vss             vss  nmos_lvt  l=20n  nfin=12
Nfb_in_p            fb_bar          fb              vdd             vdd  pmos_lvt  l=20n  nfin=4         $ as ref
Nfb_in_n            fb_bar          fb              vss             vss  nmos_lvt  l=20n  nfin=4
Nfb_drive_p         fb_mid          fb_bar          vdd             vdd  pmos_lvt  l=20n  nfin=12        $ as ref
Nfb_drive_n         fb_mid          fb_bar          vss             vss  nmos_lvt  l=20n  nfin=12
Nclock_in_p         clock_bar       ref             vdd             vdd  pmos_lvt  l=20n  nfin=2         $ small port load
Nclock_in_n         clock_bar       ref             vss             vss  nmos_lvt  l=20n  nfin=2
Nclock_out_p        clk_ref         clock_bar       vdd             vdd  pmos_lvt  l=20n  nfin=6         $ 5 fF of logic clock
Nclock_out_n        clk_ref         clock_bar       vss             vss  nmos_lvt  l=20n  nfin=6
Nfb_dummy_in_p      fb_dummy_bar    fb              vdd             vdd  pmos_lvt  l=20n  nfin=2         $ replica of the clock tap, so both ports
Nfb_dummy_in_n      fb_dummy_bar    fb              vss             vss  nmos_lvt  l=20n  nfin=2
Nfb_dummy_out_p     fb_dummy        fb_dummy_bar    vdd             vdd  pmos_lvt  l=20n  nfin=6         $ see the same load
Nfb_dummy_out_n     fb_dummy        fb_dummy_bar    vss             vss  nmos_lvt  l=20n  nfin=6
Nfb_dummy_gate      vdd             fb_dummy_bar    vdd             vdd  pmos_lvt  l=20n  nfin=8         $ as the latch gate on clock_bar
Cw_ref_bar          ref_bar         vss  {wire_cap}
Cw_ref_mid          ref_mid         vss  {wire_cap}
Cw_fb_bar           fb_bar          vss  {wire_cap}
Cw_fb_mid           fb_mid          vss  {wire_cap}
Cw_clock_bar        clock_bar       vss  {wire_cap}
Cw_fb_dummy_bar     fb_dummy_bar    vss  {wire_cap}
Cw_fb_dummy         fb_dummy        vss  {wire_cap}

* The output latches can change state only while ref is high, so an early
* fb edge cannot move an output before the next rising ref.
Nlatch_gate         latch_supply    clock_bar       vdd             vdd  pmos_lvt  l=20n  nfin=8         $ supplies four set and reset pairs
Cw_latch_supply     latch_supply    vss  {wire_cap}

* ------------------------------------------------------------------------------
* Early hold
* ------------------------------------------------------------------------------
* fb is only four DCO periods wide, so an early fb can fall before ref rises.
* hold is set when fb rises while ref is low and cleared once ref_flag, the
* last ref tap, has risen. While hold is high no arbiter precharges, so the
* fb decision stands until ref has risen. late marks an fb pulse that began
* while ref was high, so that its tail after the falling ref does not set hold.
Nlate_fb_p          late_bar        fb_dummy        vdd             vdd  pmos_lvt  l=20n  nfin=1         $ late_bar = not (fb and (ref or late))
Nlate_ref_p         late_pull       clk_ref         vdd             vdd  pmos_lvt  l=20n  nfin=2         $ with late_keep_p, off while ref or late is high
Nlate_keep_p        late_bar        late            late_pull       vdd  pmos_lvt  l=20n  nfin=2
Nlate_fb_n          late_bar        fb_dummy        late_stack      vss  nmos_lvt  l=20n  nfin=2         $ sets late only while fb is high
Nlate_ref_n         late_stack      clk_ref         vss             vss  nmos_lvt  l=20n  nfin=1         $ fb high while ref is high
Nlate_keep_n        late_stack      late            vss             vss  nmos_lvt  l=20n  nfin=1         $ holds late to the end of the fb pulse
Nlate_out_p         late            late_bar        vdd             vdd  pmos_lvt  l=20n  nfin=1         $ latch feedback
Nlate_out_n         late            late_bar        vss             vss  nmos_lvt  l=20n  nfin=1
Nhold_fb_p          hold_pull       fb_dummy        vdd             vdd  pmos_lvt  l=20n  nfin=2         $ dual of the set stack
Nhold_ref_p         hold_pull       clock_bar       vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhold_late_p        hold_pull       late_bar        vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhold_keep_p        hold_bar        hold            hold_pull       vdd  pmos_lvt  l=20n  nfin=2         $ dual of the keep stack
Nhold_clear_p       hold_bar        ref_flag_bar    hold_pull       vdd  pmos_lvt  l=20n  nfin=2         $ clears hold after the last ref tap rises
Nhold_fb_n          hold_bar        fb_dummy        hold_set_ref    vss  nmos_lvt  l=20n  nfin=2         $ set: fb high
Nhold_ref_n         hold_set_ref    clock_bar       hold_set_late   vss  nmos_lvt  l=20n  nfin=2         $ while ref is low
Nhold_late_n        hold_set_late   late_bar        vss             vss  nmos_lvt  l=20n  nfin=2         $ and not the tail of a late pulse
Nhold_keep_n        hold_bar        hold            hold_keep       vss  nmos_lvt  l=20n  nfin=1         $ keeps hold
Nhold_clear_n       hold_keep       ref_flag_bar    vss             vss  nmos_lvt  l=20n  nfin=1         $ until ref_flag rises
Nhold_out_p         hold            hold_bar        vdd             vdd  pmos_lvt  l=20n  nfin=2         $ drives eight precharge gates
Nhold_out_n         hold            hold_bar        vss             vss  nmos_lvt  l=20n  nfin=2
Nfb_dummy_hold_p    vdd             fb_dummy_bar    vdd             vdd  pmos_lvt  l=20n  nfin=2         $ as the hold set gates on clock_bar
Nfb_dummy_hold_n    vss             fb_dummy_bar    vss             vss  nmos_lvt  l=20n  nfin=2
Cw_late_bar         late_bar        vss  {wire_cap}
Cw_late_pull        late_pull       vss  {wire_cap}
Cw_late_stack       late_stack      vss  {wire_cap}
Cw_late             late            vss  {wire_cap}
Cw_hold_pull        hold_pull       vss  {wire_cap}
Cw_hold_bar         hold_bar        vss  {wire_cap}
Cw_hold_set_ref     hold_set_ref    vss  {wire_cap}
Cw_hold_set_late    hold_set_late   vss  {wire_cap}
Cw_hold_keep        hold_keep       vss  {wire_cap}
Cw_hold             hold            vss  {wire_cap}

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------
* Each bit drives the source and drain of its unit loads in all three
* switched cells, so the drivers scale with the bit weight to keep the
* kick from the loads binary.
Nbit0_p             bit0            tres0           vdd             vdd  pmos_lvt  l=20n  nfin=1         $ 1 fin a unit
Nbit0_n             bit0            tres0           vss             vss  nmos_lvt  l=20n  nfin=1
Nbit1_p             bit1            tres1           vdd             vdd  pmos_lvt  l=20n  nfin=2
Nbit1_n             bit1            tres1           vss             vss  nmos_lvt  l=20n  nfin=2
Nbit2_p             bit2            tres2           vdd             vdd  pmos_lvt  l=20n  nfin=4
Nbit2_n             bit2            tres2           vss             vss  nmos_lvt  l=20n  nfin=4
Nbit3_p             bit3            tres3           vdd             vdd  pmos_lvt  l=20n  nfin=8
Nbit3_n             bit3            tres3           vss             vss  nmos_lvt  l=20n  nfin=8
Nbit4_p             bit4            tres4           vdd             vdd  pmos_lvt  l=20n  nfin=16
Nbit4_n             bit4            tres4           vss             vss  nmos_lvt  l=20n  nfin=16
Nbit5_p             bit5            tres5           vdd             vdd  pmos_lvt  l=20n  nfin=32
Nbit5_n             bit5            tres5           vss             vss  nmos_lvt  l=20n  nfin=32
Nbit6_p             bit6            tres6           vdd             vdd  pmos_lvt  l=20n  nfin=64
Nbit6_n             bit6            tres6           vss             vss  nmos_lvt  l=20n  nfin=64
Cw_bit0             bit0            vss  {wire_cap}
Cw_bit1             bit1            vss  {wire_cap}
Cw_bit2             bit2            vss  {wire_cap}
Cw_bit3             bit3            vss  {wire_cap}
Cw_bit4             bit4            vss  {wire_cap}
Cw_bit5             bit5            vss  {wire_cap}
Cw_bit6             bit6            vss  {wire_cap}

* ------------------------------------------------------------------------------
* Delay cells
* ------------------------------------------------------------------------------

* ref_hi: switched loads
Nref_hi_drive_p     ref_hi_node     ref_mid         vdd             vdd  pmos_lvt  l=20n  nfin=15        $ restores the node between edges
Nref_hi_drive_n     ref_hi_node     ref_mid         vss             vss  nmos_lvt  l=20n  nfin=5         $ sets the Tres range with the unit size
Nref_hi_unit0       bit0            ref_hi_node     bit0            vss  nmos_lvt  l=20n  nfin=2         $ 2 fins a unit
Nref_hi_unit1       bit1            ref_hi_node     bit1            vss  nmos_lvt  l=20n  nfin=4
Nref_hi_unit2       bit2            ref_hi_node     bit2            vss  nmos_lvt  l=20n  nfin=8
Nref_hi_unit3       bit3            ref_hi_node     bit3            vss  nmos_lvt  l=20n  nfin=16
Nref_hi_unit4       bit4            ref_hi_node     bit4            vss  nmos_lvt  l=20n  nfin=32
Nref_hi_unit5       bit5            ref_hi_node     bit5            vss  nmos_lvt  l=20n  nfin=64
Nref_hi_unit6       bit6            ref_hi_node     bit6            vss  nmos_lvt  l=20n  nfin=128
Nref_hi_base        vss             ref_hi_node     vss             vss  nmos_lvt  l=20n  nfin=5         $ keeps Tres positive at code 0
Nref_hi_out_p       ref_hi          ref_hi_node     vdd             vdd  pmos_lvt  l=20n  nfin=4         $ restores the edge
Nref_hi_out_n       ref_hi          ref_hi_node     vss             vss  nmos_lvt  l=20n  nfin=4
Cw_ref_hi_node      ref_hi_node     vss  {wire_cap}

* ref_flag: switched loads, sized as ref_hi but for the trim and base
Nref_flag_drive_p   ref_flag_node   ref_hi          vdd             vdd  pmos_lvt  l=20n  nfin=15
Nref_flag_drive_n   ref_flag_node   ref_hi          vss             vss  nmos_lvt  l=20n  nfin=5
Nref_flag_trim_n    ref_flag_node   ref_hi          vss             vss  nmos_lvt  l=150n nfin=1         $ about 7 % more pull-down, because the slow ref_hi edge stretches this stage
Nref_flag_unit0     bit0            ref_flag_node   bit0            vss  nmos_lvt  l=20n  nfin=2
Nref_flag_unit1     bit1            ref_flag_node   bit1            vss  nmos_lvt  l=20n  nfin=4
Nref_flag_unit2     bit2            ref_flag_node   bit2            vss  nmos_lvt  l=20n  nfin=8
Nref_flag_unit3     bit3            ref_flag_node   bit3            vss  nmos_lvt  l=20n  nfin=16
Nref_flag_unit4     bit4            ref_flag_node   bit4            vss  nmos_lvt  l=20n  nfin=32
Nref_flag_unit5     bit5            ref_flag_node   bit5            vss  nmos_lvt  l=20n  nfin=64
Nref_flag_unit6     bit6            ref_flag_node   bit6            vss  nmos_lvt  l=20n  nfin=128
Nref_flag_base      vss             ref_flag_node   vss             vss  nmos_lvt  l=20n  nfin=2         $ one fin over fb_flag_base puts the flag near 2 Tres at codes 2 to 4
Nref_flag_out_p     ref_flag        ref_flag_node   vdd             vdd  pmos_lvt  l=20n  nfin=4
Nref_flag_out_n     ref_flag        ref_flag_node   vss             vss  nmos_lvt  l=20n  nfin=4
Cw_ref_flag_node    ref_flag_node   vss  {wire_cap}

* ref_lo: loads held off
Nref_lo_drive_p     ref_lo_node     ref_mid         vdd             vdd  pmos_lvt  l=20n  nfin=15        $ as the switched cells
Nref_lo_drive_n     ref_lo_node     ref_mid         vss             vss  nmos_lvt  l=20n  nfin=5
Nref_lo_units       vdd             ref_lo_node     vdd             vss  nmos_lvt  l=20n  nfin=254       $ all 127 units, channel held off
Nref_lo_out_p       ref_lo          ref_lo_node     vdd             vdd  pmos_lvt  l=20n  nfin=4         $ restores the edge
Nref_lo_out_n       ref_lo          ref_lo_node     vss             vss  nmos_lvt  l=20n  nfin=4
Cw_ref_lo_node      ref_lo_node     vss  {wire_cap}

* fb_hi: loads held off, sized as ref_lo
Nfb_hi_drive_p      fb_hi_node      fb_mid          vdd             vdd  pmos_lvt  l=20n  nfin=15
Nfb_hi_drive_n      fb_hi_node      fb_mid          vss             vss  nmos_lvt  l=20n  nfin=5
Nfb_hi_units        vdd             fb_hi_node      vdd             vss  nmos_lvt  l=20n  nfin=254
Nfb_hi_out_p        fb_hi           fb_hi_node      vdd             vdd  pmos_lvt  l=20n  nfin=4
Nfb_hi_out_n        fb_hi           fb_hi_node      vss             vss  nmos_lvt  l=20n  nfin=4
Cw_fb_hi_node       fb_hi_node      vss  {wire_cap}

* fb_flag: loads held off, sized as ref_lo with the trim and base of ref_flag
Nfb_flag_drive_p    fb_flag_node    fb_hi           vdd             vdd  pmos_lvt  l=20n  nfin=15
Nfb_flag_drive_n    fb_flag_node    fb_hi           vss             vss  nmos_lvt  l=20n  nfin=5
Nfb_flag_trim_n     fb_flag_node    fb_hi           vss             vss  nmos_lvt  l=150n nfin=1         $ as ref_flag_trim_n, so only the Tres part scales
Nfb_flag_units      vdd             fb_flag_node    vdd             vss  nmos_lvt  l=20n  nfin=254
Nfb_flag_base       vss             fb_flag_node    vss             vss  nmos_lvt  l=20n  nfin=1         $ matches one fin of ref_flag_base
Nfb_flag_out_p      fb_flag         fb_flag_node    vdd             vdd  pmos_lvt  l=20n  nfin=4
Nfb_flag_out_n      fb_flag         fb_flag_node    vss             vss  nmos_lvt  l=20n  nfin=4
Cw_fb_flag_node     fb_flag_node    vss  {wire_cap}

* fb_lo: switched loads, sized as ref_hi
Nfb_lo_drive_p      fb_lo_node      fb_mid          vdd             vdd  pmos_lvt  l=20n  nfin=15
Nfb_lo_drive_n      fb_lo_node      fb_mid          vss             vss  nmos_lvt  l=20n  nfin=5
Nfb_lo_unit0        bit0            fb_lo_node      bit0            vss  nmos_lvt  l=20n  nfin=2
Nfb_lo_unit1        bit1            fb_lo_node      bit1            vss  nmos_lvt  l=20n  nfin=4
Nfb_lo_unit2        bit2            fb_lo_node      bit2            vss  nmos_lvt  l=20n  nfin=8
Nfb_lo_unit3        bit3            fb_lo_node      bit3            vss  nmos_lvt  l=20n  nfin=16
Nfb_lo_unit4        bit4            fb_lo_node      bit4            vss  nmos_lvt  l=20n  nfin=32
Nfb_lo_unit5        bit5            fb_lo_node      bit5            vss  nmos_lvt  l=20n  nfin=64
Nfb_lo_unit6        bit6            fb_lo_node      bit6            vss  nmos_lvt  l=20n  nfin=128
Nfb_lo_base         vss             fb_lo_node      vss             vss  nmos_lvt  l=20n  nfin=5
Nfb_lo_out_p        fb_lo           fb_lo_node      vdd             vdd  pmos_lvt  l=20n  nfin=4
Nfb_lo_out_n        fb_lo           fb_lo_node      vss             vss  nmos_lvt  l=20n  nfin=4
Cw_fb_lo_node       fb_lo_node      vss  {wire_cap}

* ref_flag tap for the hold clear, mirrored on fb_flag to keep the flag pair
Nref_flag_tap_p     ref_flag_bar    ref_flag        vdd             vdd  pmos_lvt  l=20n  nfin=1         $ the latest ref edge of the four arbiters
Nref_flag_tap_n     ref_flag_bar    ref_flag        vss             vss  nmos_lvt  l=20n  nfin=1
Nfb_flag_tap_p      fb_flag_bar     fb_flag         vdd             vdd  pmos_lvt  l=20n  nfin=1         $ same load on fb_flag
Nfb_flag_tap_n      fb_flag_bar     fb_flag         vss             vss  nmos_lvt  l=20n  nfin=1
Cw_ref_flag_bar     ref_flag_bar    vss  {wire_cap}
Cw_fb_flag_bar      fb_flag_bar     vss  {wire_cap}

Cw_ref_hi           ref_hi          vss  {wire_cap}
Cw_ref_flag         ref_flag        vss  {wire_cap}
Cw_ref_lo           ref_lo          vss  {wire_cap}
Cw_fb_hi            fb_hi           vss  {wire_cap}
Cw_fb_flag          fb_flag         vss  {wire_cap}
Cw_fb_lo            fb_lo           vss  {wire_cap}

* ------------------------------------------------------------------------------
* Arbiters
* ------------------------------------------------------------------------------

* lo: ref_lo against fb_lo
Nlo_in_ref          lo_foot_ref     ref_lo          vss             vss  nmos_lvt  l=20n  nfin=4         $ input pair: threshold offset
Nlo_in_fb           lo_foot_fb      fb_lo           vss             vss  nmos_lvt  l=20n  nfin=4
Nlo_cross_ref       lo_sense_ref    lo_sense_fb     lo_foot_ref     vss  nmos_lvt  l=20n  nfin=4         $ regeneration
Nlo_cross_fb        lo_sense_fb     lo_sense_ref    lo_foot_fb      vss  nmos_lvt  l=20n  nfin=4
Nlo_keep_ref        lo_sense_ref    lo_sense_fb     vdd             vdd  pmos_lvt  l=20n  nfin=2         $ holds the losing side high
Nlo_keep_fb         lo_sense_fb     lo_sense_ref    vdd             vdd  pmos_lvt  l=20n  nfin=2
Nlo_pre_ref         lo_pre_ref      fb_lo           vdd             vdd  pmos_lvt  l=20n  nfin=2         $ precharge only while both inputs are low
Nlo_pre_ref_in      lo_charge_ref   ref_lo          lo_pre_ref      vdd  pmos_lvt  l=20n  nfin=2
Nlo_pre_ref_hold    lo_sense_ref    hold            lo_charge_ref   vdd  pmos_lvt  l=20n  nfin=2         $ no precharge while hold is high
Nlo_pre_fb          lo_pre_fb       ref_lo          vdd             vdd  pmos_lvt  l=20n  nfin=2
Nlo_pre_fb_in       lo_charge_fb    fb_lo           lo_pre_fb       vdd  pmos_lvt  l=20n  nfin=2
Nlo_pre_fb_hold     lo_sense_fb     hold            lo_charge_fb    vdd  pmos_lvt  l=20n  nfin=2
Nlo_set_p           lo              lo_sense_ref    latch_supply    vdd  pmos_lvt  l=20n  nfin=2         $ output latch
Nlo_set_hold_p      lo              lo_bar          vdd             vdd  pmos_lvt  l=20n  nfin=2
Nlo_set_n           lo              lo_sense_ref    lo_stack_ref    vss  nmos_lvt  l=20n  nfin=2
Nlo_set_hold_n      lo_stack_ref    lo_bar          vss             vss  nmos_lvt  l=20n  nfin=2
Nlo_reset_p         lo_bar          lo_sense_fb     latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nlo_reset_hold_p    lo_bar          lo              vdd             vdd  pmos_lvt  l=20n  nfin=2
Nlo_reset_n         lo_bar          lo_sense_fb     lo_stack_fb     vss  nmos_lvt  l=20n  nfin=2
Nlo_reset_hold_n    lo_stack_fb     lo              vss             vss  nmos_lvt  l=20n  nfin=2
Cw_lo_sense_ref     lo_sense_ref    vss  {wire_cap}
Cw_lo_sense_fb      lo_sense_fb     vss  {wire_cap}
Cw_lo_foot_ref      lo_foot_ref     vss  {wire_cap}
Cw_lo_foot_fb       lo_foot_fb      vss  {wire_cap}
Cw_lo_pre_ref       lo_pre_ref      vss  {wire_cap}
Cw_lo_pre_fb        lo_pre_fb       vss  {wire_cap}
Cw_lo_charge_ref    lo_charge_ref   vss  {wire_cap}
Cw_lo_charge_fb     lo_charge_fb    vss  {wire_cap}
Cw_lo_bar           lo_bar          vss  {wire_cap}
Cw_lo_stack_ref     lo_stack_ref    vss  {wire_cap}
Cw_lo_stack_fb      lo_stack_fb     vss  {wire_cap}

* mid: ref_mid against fb_mid, sized as lo
Nmid_in_ref         mid_foot_ref    ref_mid         vss             vss  nmos_lvt  l=20n  nfin=4
Nmid_in_fb          mid_foot_fb     fb_mid          vss             vss  nmos_lvt  l=20n  nfin=4
Nmid_cross_ref      mid_sense_ref   mid_sense_fb    mid_foot_ref    vss  nmos_lvt  l=20n  nfin=4
Nmid_cross_fb       mid_sense_fb    mid_sense_ref   mid_foot_fb     vss  nmos_lvt  l=20n  nfin=4
Nmid_keep_ref       mid_sense_ref   mid_sense_fb    vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_keep_fb        mid_sense_fb    mid_sense_ref   vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_ref        mid_pre_ref     fb_mid          vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_ref_in     mid_charge_ref  ref_mid         mid_pre_ref     vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_ref_hold   mid_sense_ref   hold            mid_charge_ref  vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_fb         mid_pre_fb      ref_mid         vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_fb_in      mid_charge_fb   fb_mid          mid_pre_fb      vdd  pmos_lvt  l=20n  nfin=2
Nmid_pre_fb_hold    mid_sense_fb    hold            mid_charge_fb   vdd  pmos_lvt  l=20n  nfin=2
Nmid_set_p          mid             mid_sense_ref   latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nmid_set_hold_p     mid             mid_bar         vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_set_n          mid             mid_sense_ref   mid_stack_ref   vss  nmos_lvt  l=20n  nfin=2
Nmid_set_hold_n     mid_stack_ref   mid_bar         vss             vss  nmos_lvt  l=20n  nfin=2
Nmid_reset_p        mid_bar         mid_sense_fb    latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nmid_reset_hold_p   mid_bar         mid             vdd             vdd  pmos_lvt  l=20n  nfin=2
Nmid_reset_n        mid_bar         mid_sense_fb    mid_stack_fb    vss  nmos_lvt  l=20n  nfin=2
Nmid_reset_hold_n   mid_stack_fb    mid             vss             vss  nmos_lvt  l=20n  nfin=2
Cw_mid_sense_ref    mid_sense_ref   vss  {wire_cap}
Cw_mid_sense_fb     mid_sense_fb    vss  {wire_cap}
Cw_mid_foot_ref     mid_foot_ref    vss  {wire_cap}
Cw_mid_foot_fb      mid_foot_fb     vss  {wire_cap}
Cw_mid_pre_ref      mid_pre_ref     vss  {wire_cap}
Cw_mid_pre_fb       mid_pre_fb      vss  {wire_cap}
Cw_mid_charge_ref   mid_charge_ref  vss  {wire_cap}
Cw_mid_charge_fb    mid_charge_fb   vss  {wire_cap}
Cw_mid_bar          mid_bar         vss  {wire_cap}
Cw_mid_stack_ref    mid_stack_ref   vss  {wire_cap}
Cw_mid_stack_fb     mid_stack_fb    vss  {wire_cap}

* hi: ref_hi against fb_hi, sized as lo
Nhi_in_ref          hi_foot_ref     ref_hi          vss             vss  nmos_lvt  l=20n  nfin=4
Nhi_in_fb           hi_foot_fb      fb_hi           vss             vss  nmos_lvt  l=20n  nfin=4
Nhi_cross_ref       hi_sense_ref    hi_sense_fb     hi_foot_ref     vss  nmos_lvt  l=20n  nfin=4
Nhi_cross_fb        hi_sense_fb     hi_sense_ref    hi_foot_fb      vss  nmos_lvt  l=20n  nfin=4
Nhi_keep_ref        hi_sense_ref    hi_sense_fb     vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_keep_fb         hi_sense_fb     hi_sense_ref    vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_ref         hi_pre_ref      fb_hi           vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_ref_in      hi_charge_ref   ref_hi          hi_pre_ref      vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_ref_hold    hi_sense_ref    hold            hi_charge_ref   vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_fb          hi_pre_fb       ref_hi          vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_fb_in       hi_charge_fb    fb_hi           hi_pre_fb       vdd  pmos_lvt  l=20n  nfin=2
Nhi_pre_fb_hold     hi_sense_fb     hold            hi_charge_fb    vdd  pmos_lvt  l=20n  nfin=2
Nhi_set_p           hi              hi_sense_ref    latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nhi_set_hold_p      hi              hi_bar          vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_set_n           hi              hi_sense_ref    hi_stack_ref    vss  nmos_lvt  l=20n  nfin=2
Nhi_set_hold_n      hi_stack_ref    hi_bar          vss             vss  nmos_lvt  l=20n  nfin=2
Nhi_reset_p         hi_bar          hi_sense_fb     latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nhi_reset_hold_p    hi_bar          hi              vdd             vdd  pmos_lvt  l=20n  nfin=2
Nhi_reset_n         hi_bar          hi_sense_fb     hi_stack_fb     vss  nmos_lvt  l=20n  nfin=2
Nhi_reset_hold_n    hi_stack_fb     hi              vss             vss  nmos_lvt  l=20n  nfin=2
Cw_hi_sense_ref     hi_sense_ref    vss  {wire_cap}
Cw_hi_sense_fb      hi_sense_fb     vss  {wire_cap}
Cw_hi_foot_ref      hi_foot_ref     vss  {wire_cap}
Cw_hi_foot_fb       hi_foot_fb      vss  {wire_cap}
Cw_hi_pre_ref       hi_pre_ref      vss  {wire_cap}
Cw_hi_pre_fb        hi_pre_fb       vss  {wire_cap}
Cw_hi_charge_ref    hi_charge_ref   vss  {wire_cap}
Cw_hi_charge_fb     hi_charge_fb    vss  {wire_cap}
Cw_hi_bar           hi_bar          vss  {wire_cap}
Cw_hi_stack_ref     hi_stack_ref    vss  {wire_cap}
Cw_hi_stack_fb      hi_stack_fb     vss  {wire_cap}

* flag: ref_flag against fb_flag, sized as lo
Nflag_in_ref        flag_foot_ref   ref_flag        vss             vss  nmos_lvt  l=20n  nfin=4
Nflag_in_fb         flag_foot_fb    fb_flag         vss             vss  nmos_lvt  l=20n  nfin=4
Nflag_cross_ref     flag_sense_ref  flag_sense_fb   flag_foot_ref   vss  nmos_lvt  l=20n  nfin=4
Nflag_cross_fb      flag_sense_fb   flag_sense_ref  flag_foot_fb    vss  nmos_lvt  l=20n  nfin=4
Nflag_keep_ref      flag_sense_ref  flag_sense_fb   vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_keep_fb       flag_sense_fb   flag_sense_ref  vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_ref       flag_pre_ref    fb_flag         vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_ref_in    flag_charge_ref ref_flag        flag_pre_ref    vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_ref_hold  flag_sense_ref  hold            flag_charge_ref vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_fb        flag_pre_fb     ref_flag        vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_fb_in     flag_charge_fb  fb_flag         flag_pre_fb     vdd  pmos_lvt  l=20n  nfin=2
Nflag_pre_fb_hold   flag_sense_fb   hold            flag_charge_fb  vdd  pmos_lvt  l=20n  nfin=2
Nflag_set_p         flag            flag_sense_ref  latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nflag_set_hold_p    flag            flag_bar        vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_set_n         flag            flag_sense_ref  flag_stack_ref  vss  nmos_lvt  l=20n  nfin=2
Nflag_set_hold_n    flag_stack_ref  flag_bar        vss             vss  nmos_lvt  l=20n  nfin=2
Nflag_reset_p       flag_bar        flag_sense_fb   latch_supply    vdd  pmos_lvt  l=20n  nfin=2
Nflag_reset_hold_p  flag_bar        flag            vdd             vdd  pmos_lvt  l=20n  nfin=2
Nflag_reset_n       flag_bar        flag_sense_fb   flag_stack_fb   vss  nmos_lvt  l=20n  nfin=2
Nflag_reset_hold_n  flag_stack_fb   flag            vss             vss  nmos_lvt  l=20n  nfin=2
Cw_flag_sense_ref   flag_sense_ref  vss  {wire_cap}
Cw_flag_sense_fb    flag_sense_fb   vss  {wire_cap}
Cw_flag_foot_ref    flag_foot_ref   vss  {wire_cap}
Cw_flag_foot_fb     flag_foot_fb    vss  {wire_cap}
Cw_flag_pre_ref     flag_pre_ref    vss  {wire_cap}
Cw_flag_pre_fb      flag_pre_fb     vss  {wire_cap}
Cw_flag_charge_ref  flag_charge_ref vss  {wire_cap}
Cw_flag_charge_fb   flag_charge_fb  vss  {wire_cap}
Cw_flag_bar         flag_bar        vss  {wire_cap}
Cw_flag_stack_ref   flag_stack_ref  vss  {wire_cap}
Cw_flag_stack_fb    flag_stack_fb   vss  {wire_cap}

.ends tdc
