# Breve digital timing figures

set here [file dirname [file normalize [info script]]]
set work $::env(FLOW_WORK)
set design $::env(FLOW_DESIGN)
set results $work/results/sky130hd/$design/base
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corner $::env(FIGURE_CORNER)

# Corner views
# Slow pairs with maximum RC and fast with minimum RC.
set views {
    slow {sky130_fd_sc_hd__ss_100C_1v60.lib max}
    fast {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
}
lassign [dict get $views $corner] liberty rc

# Load the routed design
read_db $results/6_final.odb
read_liberty $libraries/$liberty
set ::clock_tree_built 1
read_sdc $here/$design.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract at this corner
# OpenSTA times only what read_spef gives it, so the extraction is written out and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef
file delete -force $design.totCap

# Report the area and the worst paths and slack
report_design_area
report_checks -path_delay min_max -format full_clock_expanded
set setup [worst_slack -max]
set hold [worst_slack -min]
puts "setup_slack_${corner}_ns = [format %.3f $setup]"
puts "hold_slack_${corner}_ns = [format %.3f $hold]"
puts "slack_${corner}_ns = [format %.3f [expr {min($setup, $hold)}]]"
