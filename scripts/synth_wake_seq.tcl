# Wake-up sequencer to sky130_fd_sc_hd gates, hierarchy kept for the switched rail
# Usage from the checkout: TMPDIR=/tmp yosys -c scripts/synth_wake_seq.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/wake_seq
file mkdir $output

# Read and name the modules
# read_slang keeps the hierarchy but names each module after its instance path,
# so the two parts get their RTL names back before anything else runs.
yosys read_liberty -lib $liberty
yosys read_slang --keep-hierarchy rtl/wake_seq.sv
yosys hierarchy -top wake_seq
yosys rename {wake_seq_always_on$wake_seq.always_on} wake_seq_always_on
yosys rename {wake_seq_core$wake_seq.core} wake_seq_core
yosys chtype -map {wake_seq_always_on$wake_seq.always_on} wake_seq_always_on wake_seq
yosys chtype -map {wake_seq_core$wake_seq.core} wake_seq_core wake_seq
yosys hierarchy -check -top wake_seq
yosys setattr -mod -set keep_hierarchy 1 wake_seq_always_on wake_seq_core

# Map
# The lpflow cells carry extra rails or isolation behaviour, so they stay out of
# both the flop and the logic mapping.
yosys synth -top wake_seq -latches error
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Checks
yosys stat -liberty $liberty
yosys check -assert
yosys select -assert-mod-count 3 *
yosys select -assert-count 2 wake_seq/c:*
yosys select -assert-count 1 wake_seq/t:wake_seq_always_on
yosys select -assert-count 1 wake_seq/t:wake_seq_core
yosys select -assert-none wake_seq_always_on/c:* wake_seq_core/c:* %u t:sky130_fd_sc_hd__* %d
yosys select -assert-none t:*lpflow*
yosys select -assert-count 2 wake_seq_always_on/t:sky130_fd_sc_hd__df*

yosys write_verilog -noattr -noexpr $output/wake_seq.v
