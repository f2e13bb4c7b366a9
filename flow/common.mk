# Settings shared by the sequencer's two blocks
# The block configuration sets DESIGN_NAME and SUPPLY before it includes this file.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export LEEWARD_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM = sky130hd
export DESIGN_NICKNAME = $(DESIGN_NAME)

# Source
export VERILOG_FILES = $(LEEWARD_ROOT)/rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME).sdc
export LEEWARD_BUDGET = $(FLOW_DIR)/budget.sdc

# The lpflow cells carry extra rails or isolation behaviour, so none is mapped or inserted
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*
# The 0.42/0.5 um hvt pfet inside dlygate4sd3_1 leaks about 1 uA at vgs = 0 in the kit's ss model
# at 125 C (8 pA at ff), so hold repair uses the other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# Timing corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Extraction rules for the final timing of each corner, read by leeward.flow
RC_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.max.calibre
export FAST_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.min.calibre

# Floorplan and supply
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = $(SUPPLY) 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Lean buffering
# The blocks abut inside the macro, so their ports get no buffers, and the clock
# trees use clkbuf_2. Every cell is simulated in the wake bench and leaks into
# idd_off, and with the default port buffers and clkbuf_8 trees the sequencer's
# transient took 2.8 times as long for no timing gain.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Fixed seed of the detailed router
export OR_SEED = 1

# Netlist with every placed cell, for the wake netlist
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/netlist.tcl
