# Encoder timing constraints

set period 2.0
set data_inputs [get_ports {code[*] test_en test_way[*]}]
set outputs [get_ports {pwm[*] frame}]

# Slot clock, 500 MHz
create_clock -name slot_clk -period $period [get_ports slot_clk]
set_clock_uncertainty 0.05 [get_clocks slot_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads; an output drives 20 fF of wire to the ways and a flop
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 $outputs

# The encoder samples these on the slot_clk falling edge. Its driver must change them between 0.3 ns after a falling
# edge and the next rising edge at the pins, as the testbenches and decks do at the rising edge.
set_input_delay -clock slot_clk -clock_fall -max 1.0 $data_inputs
set_input_delay -clock slot_clk -clock_fall -min 0.3 $data_inputs

# pwm and frame are launched on the falling edge and go to retime flops in the gates. Those capture on the rising
# edge 0.1 to 0.3 ns after the edge at the pins and need 0.3 ns of setup and hold. The delays count from the clock
# at the pins, because the retime flops are clocked from there and not from the encoder's tree: the max takes
# the earliest capture, the min the latest.
set_output_delay -clock slot_clk -max [expr {0.3 - 0.1}] $outputs
set_output_delay -clock slot_clk -min [expr {-(0.3 + 0.3)}] $outputs

# rst_n parks the ways asynchronously. Its release is bounded to one slot to every flop, without a hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
