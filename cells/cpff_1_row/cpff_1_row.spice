* cpff_1_row: cpff_1 and a ccs_4 between two taps, as a row places them; VGND runs on the track of all four
.subckt cpff_1_row D CK SCB Q SC VPWR GND
Xtap_left VPWR VGND GND tap_1
Xflop D CK SCB Q VPWR VGND GND cpff_1
Xswitch SC VPWR VGND GND ccs_4
Xtap_right VPWR VGND GND tap_1
.ends cpff_1_row
