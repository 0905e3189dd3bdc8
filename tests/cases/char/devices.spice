* level-1 stand-ins for the kit's devices, for the characteriser's tests only
.model nstand nmos level=1 vto=0.45 kp={170u*speed} lambda=0.05 cgso=0.3n cgdo=0.3n tox=4.1n
.model pstand pmos level=1 vto=-0.5 kp={60u*speed} lambda=0.05 cgso=0.3n cgdo=0.3n tox=4.1n

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m1 d g s b nstand w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m1 d g s b pstand w={w*1u} l={l*1u}
.ends
.model nlow nmos level=1 vto=0.2 kp={170u*speed} lambda=0.05 cgso=0.3n cgdo=0.3n tox=4.1n

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m1 d g s b nlow w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m1 d g s b pstand w={w*1u} l={l*1u}
.ends
