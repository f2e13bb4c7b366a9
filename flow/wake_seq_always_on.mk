# Always-on part of the sequencer, on vdd
export DESIGN_NAME = wake_seq_always_on
export SUPPLY = vdd
include $(dir $(DESIGN_CONFIG))common.mk
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/isolation.tcl
