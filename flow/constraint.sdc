set clk_period 390.625
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bitout changes between 2 and 30 ns after clk rises and is captured on the fall
set bit [get_ports -quiet bitout]
if {[llength $bit]} {
    set_input_delay -clock clk -max 30 $bit
    set_input_delay -clock clk -min 2 $bit
}

# the switch network samples stim at the end of phase 1, so it is due by the fall of clk
set stim [get_ports stim]
set_output_delay -clock clk -clock_fall -max 0 $stim
set_output_delay -clock clk -clock_fall -min 0 $stim

set static_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "bitout"} {
        lappend static_inputs $port
    }
}
set_input_delay -clock clk 0 $static_inputs

# weights, threshold, frequency word, start value, reset and run are held during a test
set_false_path -from $static_inputs

set other_outputs {}
foreach port [all_outputs] {
    if {[get_name $port] ne "stim"} {
        lappend other_outputs $port
    }
}
set_output_delay -clock clk 0 $other_outputs
