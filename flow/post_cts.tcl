# Timing repair after the clock tree

set ::clock_tree_built 1
source $::env(ENCODER_SDC)

# Clock the output flops from the root of the tree
# Each output flop has its own clock inverter (repair_clock_inverters), which is moved from its leaf net to the
# slot_clk port net. That takes the tree's insertion delay off the half-cycle path to the gates, and the flow then
# times the skew that it leaves on the paths into these flops.
set block [ord::get_db_block]
set root [$block findNet slot_clk]
foreach port {pwm[0] pwm[1] pwm[2] frame} {
    set chain [[$block findBTerm $port] getNet]
    foreach step {buffer flop inverter} {
        set driver ""
        foreach iterm [$chain getITerms] {
            if {[$iterm isOutputSignal]} {
                set driver [$iterm getInst]
            }
        }
        if {$driver eq ""} {
            utl::error FLW 902 "no $step found behind output $port"
        }
        set input [$driver findITerm [dict get {buffer A flop CLK inverter A} $step]]
        if {$input eq "NULL"} {
            utl::error FLW 903 "output $port: [$driver getName] is not the expected $step"
        }
        set chain [$input getNet]
    }
    if {![string match "sg13g2_inv_*" [[$driver getMaster] getName]] || [$chain getSigType] ne "CLOCK"} {
        utl::error FLW 904 "output $port: [$driver getName] is not a clock inverter on the tree"
    }
    $input disconnect
    $input connect $root
    puts "output $port: clock inverter [$driver getName] moved from [$chain getName] to [$root getName]"
}

# Estimate the moved nets again before the repair reads them
estimate_parasitics -placement
repair_timing_helper
detailed_placement
