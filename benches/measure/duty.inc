* ------------------------------------------------------------------------------
* duty.inc    pad duty cycle, driver current and swing
* ------------------------------------------------------------------------------

* Reads v(pad), v(vddo), i(vddo) and v(vco_p) of the current transient, and
* the strings fo, code_s and vc_s. A vector that is missing leaves inputs at 0.
let inputs = 0
let inputs = length(v(pad))*length(v(vddo))*length(i(vddo))*length(v(vco_p)) gt 0

* measured window, counted in pad cycles after duty_skip periods of fo, 24
* cycles after 16 periods where the deck sets neither
let first  = 1
let count  = 24
let tskip  = 16/$fo
if $?duty_cycles
  let count = $duty_cycles
end
if $?duty_skip
  let tskip = $duty_skip/$fo
end
let rises  = 0
if inputs = 0
  echo "error: the transient lacks v(pad), v(vddo), i(vddo) or v(vco_p)"
else
  let vmidp  = 0.5*v(vddo)[0]
  let nv     = length(time)
  let hi_p   = v(pad) gt vmidp
  let up_p   = (hi_p[1,nv-1] gt hi_p[0,nv-2]) and (time[1,nv-1] gt tskip)
  let rises  = floor(mean(up_p)*(nv-1) + 0.5)
  if rises < count + 1
    echo "error: the pad made only $&rises rising edges in the measured window"
  end
end

* A measure that finds nothing keeps the value set before it, so every one
* starts from a value that no real result can take.
if rises >= count + 1
  let high = 0
  let lost = 0
  let k = 0
  while k < count
    let cycle = first + k
    let tr = 0
    let tf = 0
    meas tran tr when v(pad)=$&vmidp rise=$&cycle td=$&tskip > /dev/null
    meas tran tf when v(pad)=$&vmidp fall=1 td=$&tr > /dev/null
    if (tr le tskip) or (tf le tr)
      let lost = lost + 1
    end
    if k = 0
      let t0 = tr
    end
    let high = high + tf - tr
    let k = k + 1
  end
  let cycle = first + count
  let t1   = 0
  let iavg = 1e30
  let vmax = -1e30
  let vmin = 1e30
  meas tran t1 when v(pad)=$&vmidp rise=$&cycle td=$&tskip > /dev/null
  if t1 le tr
    let lost = lost + 1
  else
    meas tran iavg avg i(vddo) from=$&t0 to=$&t1 > /dev/null
    meas tran vmax max v(vco_p) from=$&t0 to=$&t1 > /dev/null
    meas tran vmin min v(vco_p) from=$&t0 to=$&t1 > /dev/null
  end
  if (iavg ge 1e30) or (vmax lt vmin)
    let lost = lost + 1
  end

  if lost > 0
    echo "error: $&lost pad measures found nothing"
  else
    let duty_cycle_pct = 100*high/(t1 - t0)
    let idd_ma = -1000*iavg
    let fosc_ghz = count/(t1 - t0)/1e9
    let swing_v = vmax - vmin
    echo "duty_cycle_pct = $&duty_cycle_pct"
    echo "idd_ma = $&idd_ma"
    echo "fosc_ghz = $&fosc_ghz"
    echo "band = $code_s"
    echo "vctrl_v = $vc_s"
    echo "swing_v = $&swing_v"
  end
end
