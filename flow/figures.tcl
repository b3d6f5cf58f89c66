set results $::env(WORK_HOME)/results/ihp-sg13g2/ribflo_seq/base
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# LIBRARIES AND DESIGN
define_corners slow fast typical
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# TIMING
foreach corner {slow fast} {
  puts "setup_${corner}_ns = [sta::worst_slack -max -corner $corner]"
  puts "hold_${corner}_ns = [sta::worst_slack -min -corner $corner]"
}

# ROUTING AND ANTENNA RULES
drt::check_drc -output_file $::env(WORK_HOME)/final_drc.rpt
set markers 0
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category != "NULL" } {
  set markers [$category getMarkerCount]
}
puts "route_drc = $markers"
puts "antenna = [check_antennas]"

# LEAKAGE
# The typical view is read here only, because the flow itself times slow and fast.
set power [sta::design_power [sta::find_scene typical]]
puts "leakage_w = [lindex $power 2]"
