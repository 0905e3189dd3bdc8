cpff_1 direct shift of two flip-flops and the clock skew at which it fails

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the .spiceinit
* of its runs
*
* xa takes D and drives xb's D with nothing between; each sits on its own ccs_4, which is on. CK rises at
* 1, 3, 5 and 7 ns (half vdd) with D at 0, 1, 0, 1, and D moves at the clock's fall. The CK edge is given
* from 20 to 80 %, as in the Liberty. The second flip-flop's clock has its own source, the same as the
* first's except that its rise at 5 ns comes skew_rise late and its rise at 7 ns skew_fall late: at 5 ns
* xb must take the 1 that xa took at 3 ns while xa's Q falls, at 7 ns the 0 of 5 ns while it rises.

.param slew = 0.05n
.param ramp = {slew / 0.6}
.param period = 2n
.param skew_rise = 0
.param skew_fall = 0
.param search = 1
.param t0 = 1n
.param t1 = {t0 + period}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param high = {period / 2}
.csparam rail = {vdd}
.csparam search = {search}
.csparam rise_stated = {skew_rise}
.csparam fall_stated = {skew_fall}
.csparam t_stop = {t3 + period}
.csparam read0 = {t0 + 0.75 * period}
.csparam read1 = {t1 + 0.75 * period}
.csparam read2 = {t2 + 0.75 * period}
.csparam read3 = {t3 + 0.75 * period}

vpwr vpwr 0 {vdd}
vsc sc 0 {vdd}
vcka cka 0 pwl(0 0
+ {t0 - ramp / 2} 0 {t0 + ramp / 2} {vdd} {t0 + high - ramp / 2} {vdd} {t0 + high + ramp / 2} 0
+ {t1 - ramp / 2} 0 {t1 + ramp / 2} {vdd} {t1 + high - ramp / 2} {vdd} {t1 + high + ramp / 2} 0
+ {t2 - ramp / 2} 0 {t2 + ramp / 2} {vdd} {t2 + high - ramp / 2} {vdd} {t2 + high + ramp / 2} 0
+ {t3 - ramp / 2} 0 {t3 + ramp / 2} {vdd} {t3 + high - ramp / 2} {vdd} {t3 + high + ramp / 2} 0)
vckb ckb 0 pwl(0 0
+ {t0 - ramp / 2} 0 {t0 + ramp / 2} {vdd} {t0 + high - ramp / 2} {vdd} {t0 + high + ramp / 2} 0
+ {t1 - ramp / 2} 0 {t1 + ramp / 2} {vdd} {t1 + high - ramp / 2} {vdd} {t1 + high + ramp / 2} 0
+ {t2 + skew_rise - ramp / 2} 0 {t2 + skew_rise + ramp / 2} {vdd}
+ {t2 + skew_rise + high - ramp / 2} {vdd} {t2 + skew_rise + high + ramp / 2} 0
+ {t3 + skew_fall - ramp / 2} 0 {t3 + skew_fall + ramp / 2} {vdd}
+ {t3 + skew_fall + high - ramp / 2} {vdd} {t3 + skew_fall + high + ramp / 2} 0)
vd d 0 pwl(0 0
+ {t0 + high - ramp / 2} 0 {t0 + high + ramp / 2} {vdd}
+ {t1 + high - ramp / 2} {vdd} {t1 + high + ramp / 2} 0
+ {t2 + high - ramp / 2} 0 {t2 + high + ramp / 2} {vdd})
xa d cka 0 qa vpwr vgnd_a 0 cpff_1
xb qa ckb 0 qb vpwr vgnd_b 0 cpff_1
xsw_a sc vpwr vgnd_a 0 ccs_4
xsw_b sc vpwr vgnd_b 0 ccs_4

.options gmin=1e-15
.control
set num_threads=1

* the state of the searches lives in the const plot, because each tran makes a new current plot and a let
* there would be lost with it; a measure must not take the name of a net, which v() would then read

* each CK edge: one run at the stated skews (zero unless set) for the errors, then a bisection of each skew
* from low_end to high_end; slots 0 and 1 hold the data rise and fall at the 0.05 ns edge, 2 and 3 at the
* 0.15 ns edge. The stated skews are copied before alterparam changes them.
compose slews values 0.05e-9 0.15e-9
let rise_run = rise_stated
let fall_run = fall_stated
let steps = 9
let low_end = -300e-12
let high_end = 600e-12
let errors = 0
let skews = vector(4)
let outcome = vector(4)
let slew_index = 0

while slew_index lt 2
  let slew_now = slews[slew_index]
  alterparam slew = $&slew_now
  alterparam skew_rise = $&rise_run
  alterparam skew_fall = $&fall_run
  reset
  tran 2p $&t_stop 0 5p
  meas tran a0 find v(qa) at=$&read0
  meas tran a1 find v(qa) at=$&read1
  meas tran a2 find v(qa) at=$&read2
  meas tran a3 find v(qa) at=$&read3
  meas tran b1 find v(qb) at=$&read1
  meas tran b2 find v(qb) at=$&read2
  meas tran b3 find v(qb) at=$&read3
  * a read more than a tenth of vdd from its rail is an error
  let wrong = (a0 gt 0.1 * rail) + (a1 lt 0.9 * rail) + (a2 gt 0.1 * rail) + (a3 lt 0.9 * rail)
  let wrong = wrong + (b1 gt 0.1 * rail) + (b2 lt 0.9 * rail) + (b3 gt 0.1 * rail)
  set wrong_text = "$&wrong"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let errors = errors + $wrong_text
  if slew_index = 0
    echo "errors_fast = $wrong_text"
  else
    echo "errors_slow = $wrong_text"
  end

  let edge = 0
  if search = 0
    let edge = 2
  end
  while edge lt 2
    let slot = 2 * slew_index + edge
    let low = low_end
    let high = high_end
    * outcome: 0 bracketed, 1 failing already at low_end, 2 holding up to high_end
    let result = 0
    let trial = 0
    while trial lt steps + 2
      let at = (low + high) / 2
      if trial = 0
        let at = low_end
      end
      if trial = 1
        let at = high_end
      end
      if edge = 0
        alterparam skew_rise = $&at
        alterparam skew_fall = 0
      else
        alterparam skew_rise = 0
        alterparam skew_fall = $&at
      end
      reset
      tran 2p $&t_stop 0 5p
      * the 0 is judged only after the 1 has passed, so a pair that never moves fails
      meas tran b_rise find v(qb) at=$&read2
      let failed = b_rise lt 0.9 * rail
      if edge = 1
        meas tran b_fall find v(qb) at=$&read3
        let failed = failed + (b_fall gt 0.1 * rail)
      end
      set failed_text = "$&failed"
      set trial_plot = $curplot
      setplot const
      destroy $trial_plot
      let failed = $failed_text gt 0

      if trial = 0
        if failed
          let high = low_end
          let result = 1
        end
      end
      if trial = 1
        if failed = 0
          let result = 2
        end
      end
      if trial gt 1
        if failed
          let high = at
        else
          let low = at
        end
      end
      let trial = trial + 1
      if result gt 0
        let trial = steps + 2
      end
    end
    let skews[slot] = high
    let outcome[slot] = result
    let edge = edge + 1
  end
  let slew_index = slew_index + 1
end

echo "errors = $&errors"
if search = 1
  let least = high_end
  let any = 0
  let slot = 0
  while slot lt 4
    if slot = 0
      set figure = skew_rise_fast_ps
    end
    if slot = 1
      set figure = skew_fall_fast_ps
    end
    if slot = 2
      set figure = skew_rise_slow_ps
    end
    if slot = 3
      set figure = skew_fall_slow_ps
    end
    if outcome[slot] = 2
      echo "$figure: the shift holds up to the highest skew tried"
    else
      let value = skews[slot] * 1e12
      echo "$figure = $&value"
      if outcome[slot] = 1
        echo "$figure: the shift fails already at the lowest skew tried"
      end
      if skews[slot] lt least
        let least = skews[slot]
      end
      let any = 1
    end
    let slot = slot + 1
  end
  if any
    let least_ps = least * 1e12
    echo "skew_ps = $&least_ps"
  end
end
.endc

.end
