cpff_1 one setup or hold trial, for the hand check of the Liberty constraints

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs
*
* CK rises once at 2 ns (half vdd), its edge and the pin's 0.15 ns from 20 to 80 %, the middle point of the
* constraint tables; Q drives 10 fF; VGND is on a ccs_4 that is on. The latch starts at q0 through .nodeset.
* pin 0 moves D, pin 1 moves SCB, from level start to its complement, with its half-vdd point offset ns after
* the clock's (negative: before it). The other input sits at level other. Q is read 2 ns after the later edge,
* and the clock to Q delay is taken at the last crossing of half vdd.

.param pin = 0
.param start = 0
.param other = 0
.param q0 = 0
.param offset = 1
.param slew = 0.15n
.param ramp = {slew / 0.6}
.param tck = 2n
.param lag = {offset}
.param moved = {pin}
.param first = {start}
.param level = {other}
.param stored = {q0}
.param tpin = {tck + lag * 1n}
.param d_start = {moved == 0 ? first : level}
.param d_end = {moved == 0 ? 1 - first : level}
.param s_start = {moved == 1 ? first : level}
.param s_end = {moved == 1 ? 1 - first : level}
.csparam rail = {vdd}
.csparam t_read = {max(tck, tpin) + ramp / 2 + 2n}

vpwr vpwr 0 {vdd}
vsc sc 0 {vdd}
vck ck 0 pwl(0 0 {tck - ramp / 2} 0 {tck + ramp / 2} {vdd})
vd d 0 pwl(0 {vdd * d_start} {tpin - ramp / 2} {vdd * d_start} {tpin + ramp / 2} {vdd * d_end})
vscb scb 0 pwl(0 {vdd * s_start} {tpin - ramp / 2} {vdd * s_start} {tpin + ramp / 2} {vdd * s_end})
xdut d ck scb q vpwr vgnd 0 cpff_1
xsw sc vpwr vgnd 0 ccs_4
cload q 0 10f

.nodeset v(xdut.m)={vdd * stored} v(xdut.mb)={vdd * (1 - stored)}

.options gmin=1e-15
.tran 2p 9n

.control
set num_threads=1
run
let half = 0.5 * rail
meas tran q_read find v(q) at=$&t_read
meas tran q_top max v(q) from=0 to=$&t_read
meas tran q_bottom min v(q) from=0 to=$&t_read
echo "q_read = $&q_read"
echo "q_top = $&q_top"
echo "q_bottom = $&q_bottom"
let moved = (q_top - q_bottom) gt half
if moved
  meas tran clock_q trig v(ck) val=$&half rise=1 targ v(q) val=$&half cross=last
  let clk_q_ns = clock_q * 1e9
  echo "clk_q_ns = $&clk_q_ns"
else
  echo "clk_q: Q did not cross half vdd"
end
.endc

.end
