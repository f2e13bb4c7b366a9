# Sequencer top from the RTL, with its two blocks left as black boxes for the routed netlists
# Usage from the checkout: TMPDIR=/tmp yosys -c scripts/wake_seq_top.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/flow
file mkdir $output

# The always-on block instantiates kit cells, which read_slang must know even in a black box
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top wake_seq --blackboxed-module wake_seq_always_on \
    --blackboxed-module wake_seq_core rtl/wake_seq.sv
yosys hierarchy -check -top wake_seq

# The core was routed with its own localparams, so its instance carries none
yosys setparam -unset SETTLE_CYCLES -unset READY_CYCLES wake_seq/t:wake_seq_core

# Checks
yosys select -assert-count 2 wake_seq/c:*
yosys select -assert-count 1 wake_seq/t:wake_seq_always_on
yosys select -assert-count 1 wake_seq/t:wake_seq_core

yosys write_verilog -noattr -noexpr $output/wake_seq.v
