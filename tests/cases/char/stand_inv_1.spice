* negative-unate stand-in on the level-1 devices, for the characteriser's tests only
.subckt stand_inv_1 A Y VPWR VGND GND
X0 Y A VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
.ends stand_inv_1
