# The routed block's figures, read by benches/flow.py: the final ODB with the flow's RCX parasitics
# (6_final.spef), the committed SDC read again with the tree built, setup judged at the slow corner and
# hold at the fast one; area, cells, power at slow; the block's CDL netlist for the kit's LVS.
# Environment: RESULTS (the flow's results folder), MYSTROBE_SDC, PDK_ROOT (the kit's standard cells:
# Liberty, and CDL for the cells' pin order), CDL_OUT.
foreach name {RESULTS MYSTROBE_SDC PDK_ROOT CDL_OUT} {
  if {![info exists ::env($name)]} { error "final_sta.tcl: $name is not set" }
}
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $cells/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(MYSTROBE_SDC)
set_propagated_clock [all_clocks]

puts "== check_setup"
check_setup -verbose
puts "== setup (slow)"
report_checks -corner slow -path_delay max -fields {slew cap fanout} -digits 3
puts "== hold (fast)"
report_checks -corner fast -path_delay min -fields {slew cap fanout} -digits 3
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== power (slow)"
report_power -corner slow
report_design_area

# Figures, one a line, for the bench's parser.
set ws_setup [sta::worst_slack -max -corner slow]
set ws_hold  [sta::worst_slack -min -corner fast]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set n_cells 0
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  # logic cells only: filler and decap cells are left out
  if {[$master isFiller] || [string match "sg13g2_fill*" [$master getName]] || [string match "sg13g2_decap*" [$master getName]]} continue
  incr n_cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [[ord::get_db_block] getDieArea]
set die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set power_w [lindex [sta::design_power [sta::find_scene slow]] 3]
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts [format "FIGURE setup_slack_ns %.4f" $ws_setup]
puts [format "FIGURE hold_slack_ns %.4f" $ws_hold]
puts [format "FIGURE cells %d" $n_cells]
puts [format "FIGURE cell_area_um2 %.1f" $cell_area]
puts [format "FIGURE die_area_um2 %.1f" $die_um2]
puts [format "FIGURE power_mw %.4f" [expr {$power_w * 1e3}]]
puts [format "FIGURE drv_violations %d" $drv]

write_cdl -masters $cells/cdl/sg13g2_stdcell.cdl $::env(CDL_OUT)
puts "FIGURES DONE"
