cpff_1 leakage in sleep and in the active state, each stored value

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs; gmin is 1e-15 S, because the default would add about 1.5 pA a floating node
*
* sleep: SC = 0, SCB = 1, CK held high, D at the complement, VGND settled on its own ccs_4
* active: SC = 1, SCB = 0, CK held low, D at the stored value
* each copy has its own VPWR source, so its current is the cell's alone; vgnd_* carries what leaves through
* the switch

.csparam rail = {vdd}

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

vps0 vps0 0 {vdd}
vps1 vps1 0 {vdd}
xs0 high high high qs0 vps0 vgs0 0 cpff_1
xs1 low high high qs1 vps1 vgs1 0 cpff_1
vms0 vgs0 vgnd_s0 0
vms1 vgs1 vgnd_s1 0
xsw_s0 low vpwr vgnd_s0 0 ccs_4
xsw_s1 low vpwr vgnd_s1 0 ccs_4

vpa0 vpa0 0 {vdd}
vpa1 vpa1 0 {vdd}
xa0 low low low qa0 vpa0 vga0 0 cpff_1
xa1 high low low qa1 vpa1 vga1 0 cpff_1
vma0 vga0 vgnd_a0 0
vma1 vga1 vgnd_a1 0
xsw_a0 high vpwr vgnd_a0 0 ccs_4
xsw_a1 high vpwr vgnd_a1 0 ccs_4

.nodeset v(xs0.m)=0 v(xs0.mb)=1.6 v(xs1.m)=1.6 v(xs1.mb)=0
.nodeset v(xa0.m)=0 v(xa0.mb)=1.6 v(xa1.m)=1.6 v(xa1.mb)=0

* more Newton iterations before gmin stepping, which would drop the nodesets and find the latch's
* metastable point
.options gmin=1e-15 itl1=1000
.op

.control
set num_threads=1
run

* a copy that settled in the other state voids the run
let wrong = (v(qs0) gt 0.1 * rail) + (v(qs1) lt 0.9 * rail) + (v(qa0) gt 0.1 * rail) + (v(qa1) lt 0.9 * rail)
if wrong gt 0
  echo "error: a latch settled in the wrong state"
  quit 1
end

let sleep_q0_pa = -i(vps0) * 1e12
let sleep_q1_pa = -i(vps1) * 1e12
let active_q0_pa = -i(vpa0) * 1e12
let active_q1_pa = -i(vpa1) * 1e12
let switch_q0_pa = i(vms0) * 1e12
let switch_q1_pa = i(vms1) * 1e12
let vgnd_q0_pct = 100 * v(vgnd_s0) / rail
let vgnd_q1_pct = 100 * v(vgnd_s1) / rail
echo "sleep_q0_pa = $&sleep_q0_pa"
echo "sleep_q1_pa = $&sleep_q1_pa"
echo "active_q0_pa = $&active_q0_pa"
echo "active_q1_pa = $&active_q1_pa"
echo "switch_q0_pa = $&switch_q0_pa"
echo "switch_q1_pa = $&switch_q1_pa"
echo "vgnd_q0_pct = $&vgnd_q0_pct"
echo "vgnd_q1_pct = $&vgnd_q1_pct"

* the larger stored value's sleep current, for the rows
let sleep_pa = sleep_q0_pa
if sleep_q1_pa gt sleep_q0_pa
  let sleep_pa = sleep_q1_pa
end
echo "sleep_pa = $&sleep_pa"
.endc

.end
