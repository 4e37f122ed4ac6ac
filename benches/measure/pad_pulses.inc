* ------------------------------------------------------------------------------
* pad_pulses.inc    pad pulses under reset and shortest pulse share
* ------------------------------------------------------------------------------

* Reads v(pad), v(vddo), v(sel) and the timing vectors p_tper, p_tref, p_trst
* and p_sweep of the current transient.
let inputs = 0
let inputs = length(v(pad))*length(v(vddo))*length(v(sel))*length(v(p_tper))*length(v(p_tref))*length(v(p_trst))*length(v(p_sweep)) gt 0
if inputs = 0
  echo "error: the transient lacks v(pad), v(vddo), v(sel) or a timing vector"
else
  let vmid    = 0.5*v(vddo)[0]
  let tper    = v(p_tper)[0]
  let tref    = v(p_tref)[0]
  let t_rst   = v(p_trst)[0]
  let t_sweep = v(p_sweep)[0]
  let lost    = 0

* ------------------------------------------------------------------------------
* Start-up under reset
* ------------------------------------------------------------------------------

  * Each search first checks that the pad still crosses mid-rail in the window,
  * because a measure that finds nothing voids the run.
  let crossings = 0
  let t = 0
  while t < t_rst
    let hi = 0
    let lo = 0
    meas tran hi max v(pad) from=$&t to=$&t_rst
    meas tran lo min v(pad) from=$&t to=$&t_rst
    if hi < vmid
      break
    end
    if lo > vmid
      break
    end
    let tn = 0
    meas tran tn when v(pad)=$&vmid cross=1 td=$&t
    if tn le t
      let lost = lost + 1
      break
    end
    let crossings = crossings + 1
    let t = tn + 1p
  end
  let pulses = floor((crossings + 1)/2)
  if lost > 0
    echo "error: a pad crossing under reset was not found"
  else
    echo "reset_pad_pulses = $&pulses"
  end

* ------------------------------------------------------------------------------
* Pulse widths after reset
* ------------------------------------------------------------------------------

  * Every pad pulse is taken as a share of the period of the clock selected
  * during it, the reference in bypass.
  let t_end  = time[length(time) - 1]
  let least  = 1000
  let least_sweep = 1000
  let count  = 0
  let t_prev = -1
  let t      = t_rst
  while t < t_end
    let hi = 0
    let lo = 0
    meas tran hi max v(pad) from=$&t to=$&t_end
    meas tran lo min v(pad) from=$&t to=$&t_end
    if hi < vmid
      break
    end
    if lo > vmid
      break
    end
    let tn = 0
    meas tran tn when v(pad)=$&vmid cross=1 td=$&t
    if tn le t
      let lost = lost + 1
      break
    end
    if t_prev > 0
      let t_mid = 0.5*(t_prev + tn)
      let s_mid = -1
      meas tran s_mid find v(sel) at=$&t_mid
      if s_mid lt -0.5
        let lost = lost + 1
      end
      let period = tper
      if s_mid > vmid
        let period = tref
      end
      let share = 100*(tn - t_prev)/period
      if share < least
        let least = share
      end
      if t_prev > t_sweep
        if share < least_sweep
          let least_sweep = share
        end
      end
      let count = count + 1
    end
    let t_prev = tn
    let t = tn + 1p
  end

  if lost > 0
    echo "error: $&lost pad measures found nothing"
  else
    if count < 40
      echo "error: the pad made only $&count pulses after reset"
    else
      echo "min_pulse_pct = $&least"
      if least_sweep > 999
        echo "error: no pad pulse during the enable sweep"
      else
        echo "sweep_min_pulse_pct = $&least_sweep"
      end
    end
  end
end
