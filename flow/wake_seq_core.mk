# Switched core of the sequencer, on vdd_sw
export DESIGN_NAME = wake_seq_core
export SUPPLY = vdd_sw
include $(dir $(DESIGN_CONFIG))common.mk
