* ccs_4: row footer switch, VGND to GND while SC is high
.subckt ccs_4 SC VPWR VGND GND
XM1 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.25
XM2 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.25
XM3 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.25
XM4 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.25
.ends ccs_4
