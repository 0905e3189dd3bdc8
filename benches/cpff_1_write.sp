cpff_1 write margin of the sampling pulse with VGND held at the bounce budget

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs
*
* x0 writes 0 over a stored 1 and x1 writes 1 over a stored 0, each with D steady at the new value; a source
* holds the VGND of both at 5 % of vdd. CK rises once at 1 ns (half vdd), its edge 0.15 ns from 20 to 80 %.
* SCB of each copy rises cut0 or cut1 after the CK's half point and pulls ck_b low through the NOR, which
* ends the pulse early. The pulse runs from the CK rise to the fall of ck_b, both at half vdd. Q is read
* 3 ns after the clock.

.param slew = 0.15n
.param ramp = {slew / 0.6}
.param scb_ramp = 0.05n
.param tck = 1n
.param cut0 = 10n
.param cut1 = 10n
.param budget = 0.05
.csparam rail = {vdd}
.csparam t_start = {tck - ramp}
.csparam t_read = {tck + 3n}

vpwr vpwr 0 {vdd}
vvgnd vgnd 0 {budget * vdd}
vck ck 0 pwl(0 0 {tck - ramp / 2} 0 {tck + ramp / 2} {vdd})
vscb0 scb0 0 pwl(0 0 {tck + cut0 - scb_ramp / 2} 0 {tck + cut0 + scb_ramp / 2} {vdd})
vscb1 scb1 0 pwl(0 0 {tck + cut1 - scb_ramp / 2} 0 {tck + cut1 + scb_ramp / 2} {vdd})
vd0 d0 0 0
vd1 d1 0 {vdd}
x0 d0 ck scb0 q0 vpwr vgnd 0 cpff_1
x1 d1 ck scb1 q1 vpwr vgnd 0 cpff_1

.nodeset v(x0.m)={vdd} v(x0.mb)=0 v(x1.m)=0 v(x1.mb)={vdd}

* more Newton iterations before gmin stepping, which would drop the nodesets
.options gmin=1e-15 itl1=1000

.control
set num_threads=1

* the state of the search lives in the const plot, because each tran makes a new current plot and a let
* there would be lost with it; a measure must not take the name of a net, which v() would then read

* trial 0 leaves SCB low for the natural pulse, trial 1 cuts at the CK's half point, then each copy's cut is
* bisected between the latest cut that fails and the earliest that writes
let steps = 8
let trial = 0
let low0 = 0
let low1 = 0
let high0 = 0
let high1 = 0
let pulse0 = 0
let pulse1 = 0
let shortest0 = 0
let shortest1 = 0
let natural_writes0 = 0
let natural_writes1 = 0
let early_writes0 = 0
let early_writes1 = 0
let started = 0

while trial lt steps + 2
  let at0 = (low0 + high0) / 2
  let at1 = (low1 + high1) / 2
  if trial = 0
    let at0 = 10e-9
    let at1 = 10e-9
  end
  if trial = 1
    let at0 = 0
    let at1 = 0
  end
  alterparam cut0 = $&at0
  alterparam cut1 = $&at1
  reset
  tran 1p $&t_read 0 2p

  let half = 0.5 * rail
  meas tran fall_0 trig v(ck) val=$&half rise=1 targ v(x0.ck_b) val=$&half fall=1
  meas tran fall_1 trig v(ck) val=$&half rise=1 targ v(x1.ck_b) val=$&half fall=1
  meas tran start_0 find v(q0) at=$&t_start
  meas tran start_1 find v(q1) at=$&t_start
  meas tran end_0 find v(q0) at=$&t_read
  meas tran end_1 find v(q1) at=$&t_read
  * a read within a tenth of vdd of the new rail is a write
  let wrote0 = end_0 lt 0.1 * rail
  let wrote1 = end_1 gt 0.9 * rail
  let ready = (start_0 gt 0.9 * rail) * (start_1 lt 0.1 * rail)
  set trial_text = ( "$&wrote0" "$&wrote1" "$&fall_0" "$&fall_1" "$&ready" )
  set trial_plot = $curplot
  setplot const
  destroy $trial_plot
  let wrote0 = $trial_text[1]
  let wrote1 = $trial_text[2]
  let fall0 = $trial_text[3]
  let fall1 = $trial_text[4]

  if trial = 0
    let started = $trial_text[5]
    let pulse0 = fall0
    let pulse1 = fall1
    let shortest0 = fall0
    let shortest1 = fall1
    let natural_writes0 = wrote0
    let natural_writes1 = wrote1
    let high0 = pulse0
    let high1 = pulse1
  end
  if trial gt 0
    if wrote0
      let high0 = at0
      let shortest0 = fall0
    else
      let low0 = at0
    end
    if wrote1
      let high1 = at1
      let shortest1 = fall1
    else
      let low1 = at1
    end
  end
  if trial = 1
    let early_writes0 = wrote0
    let early_writes1 = wrote1
  end
  let trial = trial + 1
  if started = 0
    let trial = steps + 2
  end
end

if started = 0
  echo "error: a copy did not start in the state opposite to the one it writes"
  quit 1
end

let pulse0_ps = pulse0 * 1e12
let pulse1_ps = pulse1 * 1e12
let shortest0_ps = shortest0 * 1e12
let shortest1_ps = shortest1 * 1e12
let margin0_ps = pulse0_ps - shortest0_ps
let margin1_ps = pulse1_ps - shortest1_ps
if early_writes0
  echo "write of 0: written with the cut at the CK's half point, the earliest tried"
end
if early_writes1
  echo "write of 1: written with the cut at the CK's half point, the earliest tried"
end
echo "pulse_0_ps = $&pulse0_ps"
echo "pulse_1_ps = $&pulse1_ps"
if natural_writes0
  echo "shortest_0_ps = $&shortest0_ps"
  echo "write_margin_0_ps = $&margin0_ps"
else
  echo "error: the natural pulse does not write 0"
end
if natural_writes1
  echo "shortest_1_ps = $&shortest1_ps"
  echo "write_margin_1_ps = $&margin1_ps"
else
  echo "error: the natural pulse does not write 1"
end
if natural_writes0 * natural_writes1 = 0
  quit 1
end

let least_ps = margin0_ps
let pulse_ps = pulse0_ps
if margin1_ps lt margin0_ps
  let least_ps = margin1_ps
  let pulse_ps = pulse1_ps
end
echo "write_margin_ps = $&least_ps"
echo "pulse_ps = $&pulse_ps"
.endc

.end
