* tap_1: well tap, nwell to VPWR and substrate to GND
.subckt tap_1 VPWR VGND GND
.ends tap_1
