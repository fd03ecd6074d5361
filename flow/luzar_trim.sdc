set period 100.0
set io_delay 20.0

create_clock -name clk -period $period [get_ports clk]

# PORT DELAYS
# HYST is a static mode input, and HYS is decoded from it and CAL by gates
# alone. Both keep the delays of the other ports rather than a false path,
# so the path from HYST to HYS is still timed within one clock.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Once the tree is built, its latency is taken from the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
