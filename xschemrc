# project xschemrc: the kit's set-up plus our cells
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]/cells
set netlist_type spice
set top_is_subckt 1
set undo_type memory
# Bus-notated instances netlist as XM1F_7_ and not XM1F[7], because ngspice cannot address
# a device parameter (@m...[vds]) whose instance name holds brackets.
set bus_replacement_char {__}
