source $::env(IGNIS_PLATFORM_TCL)

# VGND is the virtual ground of each row, joined by abutment: it is never given to global_connect or pdngen
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {GND} -inst_pattern {.*} -pin_pattern {^GND$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {GND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width $::ignis::rail_width -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
