# Encoder timing constraints

set period 2.0
set data_inputs [get_ports {code[*] test_en test_way[*]}]
set outputs [get_ports {pwm[*] frame}]

# Slot clock, 500 MHz, 52% high
# The duty is 50 +- 2%. The high end shortens the low phase, which is the budget of the half-cycle path to the gates.
create_clock -name slot_clk -period $period -waveform [list 0 [expr {0.52 * $period}]] [get_ports slot_clk]
set_clock_uncertainty 0.05 [get_clocks slot_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Read the gates' retime flop at every corner
# Each row of the table holds the delay from slot_clk at the pins to the flop's capturing clock edge, the flop's
# setup and hold against that edge, and the load of one gate on pwm. The bounds over every corner are returned:
# the output delays for setup and hold, and the largest load.
proc encoder_retime_bounds {path} {
    set output_max -1e9
    set output_min 1e9
    set load 0.0
    set rows 0
    set table [open $path]
    foreach line [split [read $table] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match "corner,*" $line]} {
            continue
        }
        set fields [split $line ","]
        if {[llength $fields] != 6} {
            error "encoder.sdc: garbled row in $path: $line"
        }
        lassign [lrange $fields 1 end] capture_min capture_max setup hold gate_load
        set output_max [expr {max($output_max, $setup - $capture_min)}]
        set output_min [expr {min($output_min, -($capture_max + $hold))}]
        set load [expr {max($load, $gate_load)}]
        incr rows
    }
    close $table
    if {$rows == 0} {
        error "encoder.sdc: no corners in $path"
    }
    return [list $output_max $output_min $load]
}
lassign [encoder_retime_bounds $::env(ENCODER_RETIME)] output_max output_min gate_load

# Drivers and loads
# pwm drives one gate and the 20 fF wire estimate of spice/triad.spice, frame the bench's 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load [expr {($gate_load + 20.0) * 1e-3}] [get_ports {pwm[*]}]
set_load 0.020 [get_ports frame]

# The encoder samples these on the slot_clk falling edge. Its driver must change them between 0.3 ns after a falling
# edge and the next rising edge at the pins, as the testbenches and decks do at the rising edge.
set_input_delay -clock slot_clk -clock_fall -max 1.0 $data_inputs
set_input_delay -clock slot_clk -clock_fall -min 0.3 $data_inputs

# pwm and frame are launched on the falling edge and captured by the retime flops on the rising edge. The delays
# count from slot_clk at the pins, which clocks the retime flops through their own chains.
set_output_delay -clock slot_clk -max $output_max $outputs
set_output_delay -clock slot_clk -min $output_min $outputs

# rst_n reaches only the reset synchroniser, whose first flop may see it at any time
set_false_path -from [get_ports rst_n]
