* behavioural stand-in of cpff_1 for the tests of its shift and write benches; not a cell of the library
* the test that uses it writes its parameters above the subcircuit:
*   offset   fraction of vdd by which Q stops short of its rail
*   width   delay from the CK's half point to the fall of ck_b, which is the natural pulse
*   open   fraction of vdd at which the rising CK opens the pass gates
*   need0, need1   time the pass gates must stay open to write 0 or 1
*   q_rise, q_fall   delay of Q's rise or fall after the latch crosses half vdd
.subckt cpff_1 D CK SCB Q VPWR VGND GND

* delays are matched lines, which halve the level that drives them
bck ck_step 0 v = v(CK) > v(VPWR) / 2 ? 2 : 0
rck ck_step ck_line 50
tck ck_line 0 ckd 0 z0=50 td={width}
rckd ckd 0 50
bckb ck_b 0 v = v(ckd) < 0.5 && v(SCB) < v(VPWR) / 2 ? v(VPWR) : 0
bwin win 0 v = v(CK) > open * v(VPWR) && v(ck_b) > v(VPWR) / 2 ? 1 : 0

* latch: written through the resistance that gives need0 or need1 to half vdd, else held at its side
.param cell_c = 5f
.param r0 = {need0 / (cell_c * 0.693147)}
.param r1 = {need1 / (cell_c * 0.693147)}
bm 0 m i = v(win) > 0.5 ? (v(D) - v(m)) / (v(D) > v(VPWR) / 2 ? r1 : r0) : ((v(m) > v(VPWR) / 2 ? v(VPWR) : 0) - v(m)) / 10k
cm m 0 {cell_c}
bmb mb 0 v = v(VPWR) - v(m)

* Q: two delayed copies of the latch's side; the later of the two sets the slower edge
bside side 0 v = v(m) > v(VPWR) / 2 ? 2 : 0
rrise side rise_line 50
trise rise_line 0 late_rise 0 z0=50 td={q_rise}
rlate_rise late_rise 0 50
rfall side fall_line 50
tfall fall_line 0 late_fall 0 z0=50 td={q_fall}
rlate_fall late_fall 0 50
bq Q 0 v = (q_rise >= q_fall ? v(late_rise) > 0.5 && v(late_fall) > 0.5 : v(late_rise) > 0.5 || v(late_fall) > 0.5) ? v(VPWR) * (1 - offset) : v(VPWR) * offset
.ends cpff_1
