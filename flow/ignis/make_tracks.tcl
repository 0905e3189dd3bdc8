source $::env(IGNIS_PLATFORM_TCL)

# li1 on the pin grid, met1 on the template's tracks
make_tracks li1 -x_offset $::ignis::pin_x_first -x_pitch $::ignis::pin_x_pitch \
  -y_offset $::ignis::met1_first -y_pitch $::ignis::met1_pitch
make_tracks met1 -x_offset $::ignis::met1_first -x_pitch $::ignis::met1_pitch \
  -y_offset $::ignis::met1_first -y_pitch $::ignis::met1_pitch
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks met3 -x_offset 0.37 -x_pitch 0.74 -y_offset 0.37 -y_pitch 0.74
make_tracks met4 -x_offset 0.48 -x_pitch 0.96 -y_offset 0.48 -y_pitch 0.96
make_tracks met5 -x_offset 1.85 -x_pitch 3.33 -y_offset 1.85 -y_pitch 3.33
