* fill_1: filler, rails, VGND track, nwell and implants only
.subckt fill_1 VPWR VGND GND
.ends fill_1
