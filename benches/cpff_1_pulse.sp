cpff_1 one clock pulse of a chosen width, for the hand check of the Liberty min_pulse_width_high

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs
*
* A 1 ns CK pulse at 1 ns stores the complement of value, D moves to value at 2.5 ns, and CK rises again at
* 4 ns for width ns, both times at half vdd. Every CK edge takes slew ns from 20 to 80 %, and a pulse narrower
* than its ramp is a triangle of the same slopes. VGND is held at 0 V, as for the Liberty tables, and Q drives
* 10 fF. Q is read 2 ns after the second pulse has ended, and the clock to Q delay runs from the second CK rise
* to Q's last crossing of half vdd.

.param value = 1
.param width = 1
.param slew = 0.15
.param ramp = {slew / 0.6 * 1n}
.param w = {width * 1n}
.param tck = 4n
.param stored = {1 - value}
.csparam rail = {vdd}
.csparam t_stored = {2.5n}
.csparam t_read = {tck + w + ramp / 2 + 2n}

vpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vscb scb 0 0
bck ck 0 v = {vdd} * (max(0, min(1, min((time - 1n) / {ramp} + 0.5, (2n - time) / {ramp} + 0.5)))
+ + max(0, min(1, min((time - {tck}) / {ramp} + 0.5, ({tck} + {w} - time) / {ramp} + 0.5))))
vd d 0 pwl(0 {vdd * stored} 2.5n {vdd * stored} {2.5n + ramp} {vdd * value})
xdut d ck scb q vpwr vgnd 0 cpff_1
cload q 0 10f

.options gmin=1e-15
.tran 1p {tck + w + ramp / 2 + 2.1n} 0 1p

.control
set num_threads=1
run
let half = 0.5 * rail
meas tran q_stored find v(q) at=$&t_stored
meas tran q_read find v(q) at=$&t_read
echo "q_stored = $&q_stored"
echo "q_read = $&q_read"
let moved = abs(q_read - q_stored) gt half
if moved
  meas tran clock_q trig v(ck) val=$&half rise=2 targ v(q) val=$&half cross=last
  let clk_q_ns = clock_q * 1e9
  echo "clk_q_ns = $&clk_q_ns"
else
  echo "clk_q: Q did not cross half vdd after the second pulse"
end
.endc

.end
