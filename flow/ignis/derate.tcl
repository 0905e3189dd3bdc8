# ORFS sources this file after every read_sdc. The clock network keeps within clock_max_transition, the least
# max_transition of the library's clock pins, which make platform reads from the Liberty. Timing checks and
# repairs take that limit from the Liberty at every clock pin once clocks are propagated, clock tree synthesis
# builds its tree within it, and each clock's source port is held to it here. set_max_transition -clock_path
# is left out: the OpenSTA of this flow binds a clock's limit only as a data-path limit, which also binds
# every path that the clock launches.
source $::env(IGNIS_PLATFORM_TCL)

configure_cts_characterization -max_slew [sta::time_ui_sta $::ignis::clock_max_transition]
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    set port [get_ports -quiet [get_full_name $source]]
    if { $port != {} } {
      set_max_transition $::ignis::clock_max_transition $port
    }
  }
}
