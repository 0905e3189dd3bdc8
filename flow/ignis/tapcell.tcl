source $::env(IGNIS_PLATFORM_TCL)

# tapcell staggers alternate rows, so within one row the taps are twice the distance apart and the first may
# lie twice the distance from the row's start; the tap reach is judged within a row, hence half of it
tapcell -distance [expr { $::ignis::tap_reach_um / 2.0 - $::ignis::site_width }] \
  -tapcell_master $::env(TAP_CELL_NAME)
