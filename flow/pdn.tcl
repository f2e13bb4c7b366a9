# Block supply: one rail from SUPPLY and vss, pins on met4
set supply $::env(SUPPLY)

add_global_connection -net $supply -pin_pattern {^VPWR$} -power
add_global_connection -net $supply -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name Core -power $supply -ground vss

define_pdn_grid -name rails -voltage_domains Core -pins met4
add_pdn_stripe -grid rails -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid rails -layer met4 -width 1.2 -pitch 12.0 -offset 3.0
add_pdn_connect -grid rails -layers {met1 met4}
