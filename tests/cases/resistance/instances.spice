* CK drives a gate in each of two flattened instances, xa and xb, and one whose instance cannot be told
.subckt pair CK Y VPWR VGND
R1 CK CK__1 400
R2 CK__1 CK__2 300
X1 xa_n1 CK__1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 xb_n1__a_1_2t0 CK__2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 Y CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pair
