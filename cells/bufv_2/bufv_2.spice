* bufv_2: vigilant buffer, X = A, on VPWR and GND; VGND passes through
.subckt bufv_2 A X VPWR VGND GND
XMN1 n1 A GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
XMN2 X n1 GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 X n1 GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
XMP3 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.05 l=0.15
.ends bufv_2
