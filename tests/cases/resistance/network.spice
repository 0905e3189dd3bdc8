* gates on port A through a series, a parallel, a bridge and a ring branch; B's gate and the capacitors
* are no part of A's network
.subckt network A B VDD VSS
* series: 100 + 200 = 300 ohm
R1 A s1 100
R2 s1 A__s2 0.2k
X1 out1 A__s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* parallel: 300 || 600 + 50 = 250 ohm
R3 A p1 300
R4 A p1 600
R5 p1 A__p2 50
X2 out2 A__p2 VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
* bridge: 1300/9 ohm
R6 A b1 100
R7 A b2 200
R8 b1 b2 300
R9 b1 A__b3 200
R10 b2 A__b3 100
X3 out3 A__b3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* ring, two paths to one gate: (100 + 100) || 300 = 120 ohm
R11 A r1 100
R12 r1 A__r2 100
R13 A A__r2 300
M4 out4 A__r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 A A__s2 1f
C2 A__b3 VSS 2e-15
R14 B B__1 1meg
X5 out5 B__1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends network
