* behavioural stand-in of cpff_1 for the tests of its retention bench; not a cell of the library
* the test that uses it writes its parameters above the subcircuit:
*   offset   fraction of vdd by which Q stops short of its rail
*   leak0, leak1   current from VPWR into VGND at VGND = 0 while the latch holds 0 or 1
*   tau_wake   time constant of a copy of VGND; while it is above vdd/2, CK is high and SCB is low, D is written
*   tau_cool   time constant of a copy of SCB; while VGND is above vdd/2 and that copy is below vdd/2, D is written
.subckt cpff_1 D CK SCB Q VPWR VGND GND

* pulse: CK high, a delayed CK still low, SCB low
rdel CK ckd 1k
cdel ckd 0 {0.2n / 1k}
bwake vgnd_copy 0 v = v(VGND)
rwake vgnd_copy vslow 1k
cwake vslow 0 {tau_wake / 1k}
rcool SCB scbslow 1k
ccool scbslow 0 {tau_cool / 1k}
bwin win 0 v = (v(CK) > v(VPWR) / 2 && v(ckd) < v(VPWR) / 2 && v(SCB) < v(VPWR) / 2) ||
+ (v(vslow) > v(VPWR) / 2 && v(CK) > v(VPWR) / 2 && v(SCB) < v(VPWR) / 2) ||
+ (v(VGND) > v(VPWR) / 2 && v(scbslow) < v(VPWR) / 2) ? 1 : 0
* latch: written through 10 kohm in the window, else held at its rail through 10 kohm
bm 0 m i = v(win) > 0.5 ? (v(D) - v(m)) / 10k : ((v(m) > v(VPWR) / 2 ? v(VPWR) : 0) - v(m)) / 10k
cm m 0 5f
bmb mb 0 v = v(VPWR) - v(m)
bckb ck_b 0 v = v(ckd) < v(VPWR) / 2 && v(SCB) < v(VPWR) / 2 ? v(VPWR) : 0
bq Q 0 v = v(m) > v(VPWR) / 2 ? v(VPWR) * (1 - offset) : v(VPWR) * offset
bleak VPWR VGND i = (v(m) > v(VPWR) / 2 ? leak1 : leak0) * (v(VPWR) - v(VGND)) / v(VPWR)
.ends cpff_1
