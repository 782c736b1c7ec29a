# Output logic timing, read by the flow and by the slack report

set period 50.0

# Clocks
create_clock -name clk -period $period [get_ports clk]

# done is modelled as a clock that rises 10 ns before the clk edge that reads its entry (90 ns after
# the sampling edge against the read at 100 ns), so every done-to-clk path gets exactly the 10 ns
# window as an ordinary setup check, with the latency of both trees counted.
create_clock -name done -period $period -waveform {40.0 45.0} [get_ports done]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Backend bits, stable from 0.5 ns before done to 5 ns after it
set_input_delay -clock done -max [expr {$period - 0.5}] [get_ports {b[*]}]
set_input_delay -clock done -min 5.0 [get_ports {b[*]}]

# The coarse hold bank holds r and parity from one handover to the next, and done comes only
# after the amplifier and all six backend trials, which take about 11 ns at ff. They are
# given 5 ns before done, which leaves parity the time to steer the entry select.
set held [get_ports {parity r[*]}]
set_input_delay -clock done -max [expr {$period - 5.0}] $held
set_input_delay -clock done -min 5.0 $held

# Reset from the synchroniser in clock_gen, which switches on falling clk edges
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports rst_sync_n]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports rst_sync_n]

# trim and test_mode are static settings. They keep a one-period setup bound, and their hold checks
# are dropped, because a trim word caught while it changes is compared again on the next edge and
# restarts the division.
set settings [get_ports {test_mode trim[*]}]
set_input_delay -clock clk 0.0 $settings
set_false_path -hold -from $settings

# Outputs, read on the next rising clk edge outside the block
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
