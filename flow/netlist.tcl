# Gate netlist with tap, fill and any decap cells kept
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
