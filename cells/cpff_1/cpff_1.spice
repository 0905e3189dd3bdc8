* cpff_1: retention flip-flop, Q takes D at the CK rise while SCB = 0 and holds while SCB = 1; the latch,
* the NOR and the Q driver sit on VPWR and GND, the data and clock inverters on VPWR and VGND
.subckt cpff_1 D CK SCB Q VPWR VGND GND
* data inverters: data_b comes a stage after data, which keeps D's rising hold short
XMN1 nd D VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 nd D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN2 data nd VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 data nd VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMN14 data_b data VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP10 data_b data VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* clock delay I1, I2
XMN3 ck1 CK VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP3 ck1 CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 ckd ck1 VGND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2
XMP4 ckd ck1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
* nor of the delayed clock and SCB, SCB on the top pfet
XMN5 ck_b ckd GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 ck_b SCB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 nor_p SCB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 ck_b ckd nor_p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* pass stacks N1-N3 and N2-N4
XMN7 data CK x GND sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN8 x ck_b m GND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN9 data_b CK xb GND sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN10 xb ck_b mb GND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
* latch C1-2
XMN11 m mb GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 m mb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 mb m GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 mb m VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* Q driver
XMN13 Q mb GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP9 Q mb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.99 l=0.15
.ends cpff_1
