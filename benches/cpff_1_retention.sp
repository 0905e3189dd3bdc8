cpff_1 retention through sleep and a wake-up with CK stopped high

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs

.param t1 = 0.5n
.param t2 = 1n
.param search = 1
.csparam search = {search}
.csparam t1_rule = {t1}
.csparam t2_rule = {t2}
.csparam rail = {vdd}

* timeline of the short sleep; reset evaluates the csparam cards again with each trial's t1 and t2
.param edge = 0.1n
.param tc = 3n
.param ts = {tc + t1 + 0.5n}
.param tw = {ts + 8.5n}
.csparam t_stop = {tw + t2 + 3n}
.csparam t_sleep = {tw - 0.2n}
.csparam t_wake = {tw + t2 + 3n - 0.05n}
.csparam t_settled_wake = {1n + t2 + 3n - 0.05n}

.subckt gated_load in vpwr vgnd
xn1 n1 in vgnd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp1 n1 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn2 n2 n1 vgnd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp2 n2 n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn3 n3 n2 vgnd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp3 n3 n2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
c3 n3 0 2f
.ends gated_load

vpwr vpwr 0 {vdd}

* short sleep: write at the first CK rise, cool down, four CK pulses with D at the complement, warm up
vsc sc 0 pwl(0 {vdd} {tc + t1} {vdd} {tc + t1 + edge} 0 {tw} 0 {tw + edge} {vdd})
vscb scb 0 pwl(0 0 {tc} 0 {tc + edge} {vdd} {tw + t2} {vdd} {tw + t2 + edge} 0)
vck ck 0 pwl(0 0 1n 0 {1n + edge} {vdd} 2n {vdd} {2n + edge} 0
+ {ts + 0.5n} 0 {ts + 0.6n} {vdd} {ts + 1.5n} {vdd} {ts + 1.6n} 0
+ {ts + 2.5n} 0 {ts + 2.6n} {vdd} {ts + 3.5n} {vdd} {ts + 3.6n} 0
+ {ts + 4.5n} 0 {ts + 4.6n} {vdd} {ts + 5.5n} {vdd} {ts + 5.6n} 0
+ {ts + 6.5n} 0 {ts + 6.6n} {vdd})
vd0 d0 0 pwl(0 0 {ts} 0 {ts + edge} {vdd})
vd1 d1 0 pwl(0 {vdd} {ts} {vdd} {ts + edge} 0)
xs0 d0 ck scb qs0 vpwr vgnd_s0 0 cpff_1
xs1 d1 ck scb qs1 vpwr vgnd_s1 0 cpff_1
xsw_s0 sc vpwr vgnd_s0 0 ccs_4
xsw_s1 sc vpwr vgnd_s1 0 ccs_4
xload_s0 ck vpwr vgnd_s0 gated_load
xload_s1 ck vpwr vgnd_s1 gated_load

* settled sleep: the sleep operating point, which stands for a long sleep, then the same warm-up
vscd scd 0 pwl(0 0 1n 0 {1n + edge} {vdd})
vscbd scbd 0 pwl(0 {vdd} {1n + t2} {vdd} {1n + t2 + edge} 0)
vckd ckd 0 {vdd}
vdd0 dd0 0 {vdd}
vdd1 dd1 0 0
xd0 dd0 ckd scbd qd0 vpwr vgnd_d0 0 cpff_1
xd1 dd1 ckd scbd qd1 vpwr vgnd_d1 0 cpff_1
xsw_d0 scd vpwr vgnd_d0 0 ccs_4
xsw_d1 scd vpwr vgnd_d1 0 ccs_4
xload_d0 ckd vpwr vgnd_d0 gated_load
xload_d1 ckd vpwr vgnd_d1 gated_load

* stored values of the settled copies; the short copies start at the complement of what they write
.nodeset v(xd0.m)=0 v(xd0.mb)=1.6 v(xd1.m)=1.6 v(xd1.mb)=0
.nodeset v(xs0.m)=1.6 v(xs0.mb)=0 v(xs1.m)=0 v(xs1.mb)=1.6

cq0 qs0 0 2f
cq1 qs1 0 2f
cqd0 qd0 0 2f
cqd1 qd1 0 2f

* more Newton iterations before gmin stepping, which would drop the nodesets and start the settled copies
* from the latch's metastable point
.options gmin=1e-15 itl1=1000

.control
set num_threads=1

* the search keeps its state in the const plot, because each tran makes a new current plot and a let there
* would be lost with it; the stated t1 and t2 are copied before reset changes them, and a measure must not
* take the name of a net, which v() would then read

* trials: 0 at the rules, then a bisection of t1 and one of t2, each bounded by steps
let steps = 6
let trials = 1 + 2 * (steps + 1)
if search = 0
  let trials = 1
end
let trial = 0
let phase = 0
let low = 0
let high = 0
let t1_stated = t1_rule
let t2_stated = t2_rule
let t1v = t1_stated
let t2v = t2_stated
let errors = 0
let t1_lost = -1
let t2_lost = -1
let t1_min = 0
let t2_min = 0
let short_pct = 0
let settled_pct = 0
let ckb_settle = 0
let vgnd_settle = 0

while trial lt trials
  alterparam t1 = $&t1v
  alterparam t2 = $&t2v
  reset
  tran 5p $&t_stop 0 20p

  meas tran qs0_sleep find v(qs0) at=$&t_sleep
  meas tran qs1_sleep find v(qs1) at=$&t_sleep
  meas tran qs0_wake find v(qs0) at=$&t_wake
  meas tran qs1_wake find v(qs1) at=$&t_wake
  meas tran qd0_sleep find v(qd0) at=0.9n
  meas tran qd1_sleep find v(qd1) at=0.9n
  meas tran qd0_wake find v(qd0) at=$&t_settled_wake
  meas tran qd1_wake find v(qd1) at=$&t_settled_wake
  * a read more than a tenth of vdd from its rail is lost data
  let lost_now = (qs0_sleep gt 0.1 * rail) + (qs1_sleep lt 0.9 * rail) + (qs0_wake gt 0.1 * rail) + (qs1_wake lt 0.9 * rail)
  let lost_now = lost_now + (qd0_sleep gt 0.1 * rail) + (qd1_sleep lt 0.9 * rail) + (qd0_wake gt 0.1 * rail) + (qd1_wake lt 0.9 * rail)
  set lost_text = "$&lost_now"
  if phase = 0
    meas tran level_s0 find v(vgnd_s0) at=$&t_sleep
    meas tran level_s1 find v(vgnd_s1) at=$&t_sleep
    meas tran level_d0 find v(vgnd_d0) at=0.9n
    meas tran level_d1 find v(vgnd_d1) at=0.9n
    let half = 0.5 * rail
    let tenth = 0.1 * rail
    meas tran ckb_fall trig v(scb) val=$&half rise=1 targ v(xs0.ck_b) val=$&tenth fall=1 td=3n
    meas tran vgnd_fall trig v(scd) val=$&half rise=1 targ v(vgnd_d0) val=$&tenth fall=1
    set level_text = ( "$&level_s0" "$&level_s1" "$&level_d0" "$&level_d1" "$&ckb_fall" "$&vgnd_fall" )
  end

  * back to the const plot, where the state of the search lives, and drop the trial's plot
  set trial_plot = $curplot
  setplot const
  destroy $trial_plot
  let lost = $lost_text

  if phase = 0
    let errors = lost
    let level_s0 = $level_text[1]
    let level_s1 = $level_text[2]
    let level_d0 = $level_text[3]
    let level_d1 = $level_text[4]
    let short_pct = 100 * level_s0 / rail
    if level_s1 lt level_s0
      let short_pct = 100 * level_s1 / rail
    end
    let settled_pct = 100 * level_d0 / rail
    if level_d1 lt level_d0
      let settled_pct = 100 * level_d1 / rail
    end
    let ckb_settle = $level_text[5]
    let vgnd_settle = $level_text[6]
    let phase = 1
    let t1v = 0
  else
    * phase 1 and 2 try zero first, then halve the interval between a loss and a hold
    if (trial eq 1) or (trial eq steps + 2)
      if lost = 0
        let high = 0
        let trial = trial + steps
      else
        let low = 0
        if phase = 1
          let high = t1_stated
        else
          let high = t2_stated
        end
      end
    else
      if lost = 0
        let high = (low + high) / 2
      else
        let low = (low + high) / 2
      end
    end
    if phase = 1
      let t1v = (low + high) / 2
      if trial = steps + 1
        let t1_min = high
        if high gt 0
          let t1_lost = low
        end
        let phase = 2
        let t1v = t1_stated
        let t2v = 0
      end
    else
      let t2v = (low + high) / 2
      if trial = trials - 1
        let t2_min = high
        if high gt 0
          let t2_lost = low
        end
      end
    end
  end
  let trial = trial + 1
end

echo "errors = $&errors"
echo "vgnd_short_pct = $&short_pct"
echo "vgnd_settled_pct = $&settled_pct"
let ckb_settle_ns = ckb_settle * 1e9
let vgnd_settle_ns = vgnd_settle * 1e9
echo "ckb_settle_ns = $&ckb_settle_ns"
echo "vgnd_settle_ns = $&vgnd_settle_ns"
if search = 1
  let t1_min_ns = t1_min * 1e9
  let t2_min_ns = t2_min * 1e9
  echo "t1_min_ns = $&t1_min_ns"
  echo "t2_min_ns = $&t2_min_ns"
  if t1_lost lt 0
    echo "t1: no loss down to 0 ns"
  else
    let t1_lost_ns = t1_lost * 1e9
    echo "t1_lost_ns = $&t1_lost_ns"
  end
  if t2_lost lt 0
    echo "t2: no loss down to 0 ns"
  else
    let t2_lost_ns = t2_lost * 1e9
    echo "t2_lost_ns = $&t2_lost_ns"
  end
end
.endc

.end
