# Output buffers of the encoder

# Give each output the kit buffer that the macro's netlist drives the gate with, and keep the resizer off it
set wanted {pwm[0] sg13g2_buf_2 pwm[1] sg13g2_buf_2 pwm[2] sg13g2_buf_2 frame sg13g2_buf_4}
set block [ord::get_db_block]
foreach {port cell} $wanted {
    set net [[$block findBTerm $port] getNet]
    set buffer ""
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            set buffer [$iterm getInst]
        }
    }
    if {$buffer eq "" || ![string match "sg13g2_buf_*" [[$buffer getMaster] getName]]} {
        utl::error FLW 901 "output $port is not driven by a port buffer"
    }
    if {[[$buffer getMaster] getName] ne $cell} {
        $buffer swapMaster [[ord::get_db] findMaster $cell]
    }
    $buffer setDoNotTouch 1
    puts "output $port: [$buffer getName], [[$buffer getMaster] getName], kept"
}
