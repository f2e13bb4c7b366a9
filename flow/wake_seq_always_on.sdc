# Always-on part of the sequencer
source $::env(LEEWARD_BUDGET)

# Clocks
# The core's clock leaves through clock_inside, and the interface is timed
# against its edge at that port.
create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name clock_inside -source [get_ports clk] -combinational [get_ports clock_inside]

# Drivers and loads
set_driving_cell -lib_cell $driver [all_inputs]
set_load $block_load [get_ports {clock_inside awake}]
set_load $outside_load [get_ports {bias_en pre ready}]

# Enable
# en is asynchronous to clk. Its fall resets the synchroniser at once and its
# rise is synchronised, so only a bound on its delay is kept and hold is not checked.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay $async_bound -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Reset of the core
# awake leaves the synchroniser on the falling edge, half a period before the
# core's first rising edge.
set_output_delay -clock clock_inside -clock_fall -max [expr {$period - $reset_release_max}] [get_ports awake]
set_output_delay -clock clock_inside -clock_fall -min [expr {-$reset_release_min}] [get_ports awake]

# Status from the core
set_input_delay -clock clock_inside -max $status_max [get_ports {core_settle core_ready}]
set_input_delay -clock clock_inside -min $status_min [get_ports {core_settle core_ready}]

# Outputs to the filter and the ready pin
set_output_delay -clock clk -max $outside_output_max [get_ports {bias_en pre ready}]
set_output_delay -clock clk -min 0 [get_ports {bias_en pre ready}]
