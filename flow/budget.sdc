# Clock, interface budget and derate shared by both blocks

set period 100.0

# Interface, in ns after the inside clock's edge at the block boundary
# The always-on block releases reset_n in this window after a falling edge.
set reset_release_min 0.5
set reset_release_max 5.0
# settle and ready return from the core in this window
set status_min 0.0
set status_max 5.0

# en is asynchronous, so its paths keep only this bound
set async_bound 10.0

# Outputs to the filter and the ready pin
set outside_output_max 20.0

# Drivers and loads
set driver sky130_fd_sc_hd__buf_2
set block_load 0.01
set outside_load 0.05

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
