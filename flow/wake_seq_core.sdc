# Switched core of the sequencer
source $::env(LEEWARD_BUDGET)

# Clock from the always-on block
create_clock -name clock_inside -period $period [get_ports clock]

# Drivers and loads
set_driving_cell -lib_cell $driver [all_inputs]
set_load $block_load [all_outputs]

# Reset from the always-on block
# Its fall resets at once. Its release comes after the falling edge and is timed
# as recovery and removal against the rising edges on either side.
set_input_delay -clock clock_inside -clock_fall -max $reset_release_max [get_ports reset_n]
set_input_delay -clock clock_inside -clock_fall -min $reset_release_min [get_ports reset_n]

# Status to the isolation gates
set_output_delay -clock clock_inside -max [expr {$period - $status_max}] [get_ports {settle ready}]
set_output_delay -clock clock_inside -min [expr {-$status_min}] [get_ports {settle ready}]
