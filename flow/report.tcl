# Timing and power of the routed encoder at one Liberty corner

set corner $::env(ENCODER_CORNER)
set results $::env(ENCODER_RESULTS)

# Load the routed design with its extracted parasitics
read_liberty $::env(ENCODER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

# Report the worst paths and slacks
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

# Read the activity of the gate-level run and report the power
read_vcd -scope $::env(ENCODER_VCD_SCOPE) $::env(ENCODER_VCD)
report_activity_annotation
report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]

# Count the logic cells, without fill and taps
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}

puts "corner $corner"
puts [format "setup slack ns %.4f" $setup]
puts [format "hold slack ns %.4f" $hold]
puts [format "power mW %.6f" [expr {$total * 1e3}]]
puts "cells $cells"
