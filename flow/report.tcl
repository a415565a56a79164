# Timing and power of the routed encoder at one Liberty corner

set corner $::env(ENCODER_CORNER)
set results $::env(ENCODER_RESULTS)

# Load the routed design with its extracted parasitics
read_liberty $::env(ENCODER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

# Report the worst paths of every group
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count the endpoints that no constraint reaches
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set unconstrained_text [sta::redirect_string_end]
puts $unconstrained_text
set unconstrained 0
regexp {There are (\d+) unconstrained endpoints} $unconstrained_text -> unconstrained

# Take the worst setup and hold slack of each path group
set slacks {}
foreach group [sta::path_group_names] {
    if {$group eq "unconstrained"} {
        continue
    }
    set line [list group $group]
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -group_path_count 1 -path_group [list $group]]
        set slack none
        if {[llength $ends] > 0} {
            set slack [format "%.4f" [get_property [lindex $ends 0] slack]]
        }
        lappend line $check $slack
    }
    lappend slacks [join $line " "]
}

# Take the arrival at each output buffer's input after the slot_clk falling edge, without derate
# The co-simulated encoder in spice/triad.spice places its outputs at these times.
set clock [get_clocks slot_clk]
set fall_edge [expr {[lindex [$clock waveform] 1] * 1e9}]
unset_timing_derate
set arrivals {}
foreach port {pwm[0] pwm[1] pwm[2] frame} {
    set buffer_input ""
    foreach pin [get_pins -of_objects [get_cells -of_objects [get_nets $port]] -filter "direction == input"] {
        set buffer_input $pin
    }
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_through $buffer_input -path_delay max]
        set arrival none
        if {[llength $ends] == 0} {
            lappend arrivals "arrival $port $edge ns none"
            continue
        }
        foreach point [get_property [lindex $ends 0] points] {
            if {[get_full_name [get_property $point pin]] eq [get_full_name $buffer_input]} {
                set arrival [format "%.4f" [expr {[get_property $point arrival] - $fall_edge}]]
            }
        }
        lappend arrivals "arrival $port $edge ns $arrival"
    }
}

# Read the activity of the gate-level run and report the power
read_vcd -scope $::env(ENCODER_VCD_SCOPE) $::env(ENCODER_VCD)
report_activity_annotation
report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]

# Count the logic cells and their area, without fill and taps
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
}

puts "corner $corner"
puts [format "period ns %.4f" [expr {[$clock period] * 1e9}]]
puts "unconstrained endpoints $unconstrained"
foreach line $slacks {
    puts $line
}
foreach line $arrivals {
    puts $line
}
puts [format "power mW %.6f" [expr {$total * 1e3}]]
puts "cells $cells"
puts [format "area um2 %.1f" $area]
