* ccs_4: row footer switch, VGND to GND while SC is high
.subckt ccs_4 SC VPWR VGND GND
XM1 GND SC VGND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.17
XM2 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.17
XM3 GND SC VGND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.17
XM4 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.17
XM5 GND SC VGND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.17
.ends ccs_4
