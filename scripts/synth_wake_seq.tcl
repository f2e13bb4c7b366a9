# Wake-up sequencer to sky130_fd_sc_hd gates, hierarchy kept for the switched rail
# Usage from the checkout: TMPDIR=/tmp yosys -c scripts/synth_wake_seq.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/wake_seq
file mkdir $output

yosys read_liberty -lib $liberty
yosys read_slang --keep-hierarchy rtl/wake_seq.sv
yosys hierarchy -check -top wake_seq

# No flatten, so the core keeps its own cells
yosys synth -top wake_seq
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr $output/wake_seq.v
