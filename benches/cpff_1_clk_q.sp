cpff_1 clock to Q at one slew and load

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs
*
* CK rises at 2 ns with D = 1 and at 6 ns with D = 0; the edge is 0.13172 ns from 20 to 80 % and the load
* 10.08 fF, a grid point of sky130_fd_sc_hs__dfxtp_1's tables; VGND is on a ccs_4 that is on; the sampling
* pulse runs from the CK rise to the fall of ck_b, both at half vdd

.param slew = 0.13172n
.param ramp = {slew / 0.6}
.param load = 10.08f
.csparam rail = {vdd}

vpwr vpwr 0 {vdd}
vsc sc 0 {vdd}
vscb scb 0 0
vck ck 0 pwl(0 0 2n 0 {2n + ramp} {vdd} 4n {vdd} {4n + ramp} 0 6n 0 {6n + ramp} {vdd} 8n {vdd} {8n + ramp} 0)
vd d 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0)
xdut d ck scb q vpwr vgnd 0 cpff_1
xsw sc vpwr vgnd 0 ccs_4
cload q 0 {load}

.nodeset v(xdut.m)=0 v(xdut.mb)=1.6

.options gmin=1e-15
.tran 2p 9n

.control
set num_threads=1
run
let half = 0.5 * rail
meas tran rise trig v(ck) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran fall trig v(ck) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran pulse trig v(ck) val=$&half rise=1 targ v(xdut.ck_b) val=$&half fall=1
let clk_q_rise_ns = rise * 1e9
let clk_q_fall_ns = fall * 1e9
let pulse_ns = pulse * 1e9
echo "clk_q_rise_ns = $&clk_q_rise_ns"
echo "clk_q_fall_ns = $&clk_q_fall_ns"
echo "pulse_ns = $&pulse_ns"
.endc

.end
