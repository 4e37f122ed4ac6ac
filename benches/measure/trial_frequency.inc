* ------------------------------------------------------------------------------
* trial_frequency.inc    oscillator frequency of one band search trial
* ------------------------------------------------------------------------------

* Reads v(vco_p) and v(vco_n) of the current transient and sets f_run to the
* frequency over the 4 periods that follow the 5th rising edge of
* vco_p - vco_n. A run with fewer than 10 rising edges gives 0, which the
* search takes as no oscillation.
let f_run = 0
let inputs = 0
let inputs = length(v(vco_p))*length(v(vco_n)) gt 0
if inputs = 0
  echo "error: the transient lacks v(vco_p) or v(vco_n)"
else
  let nv = length(time)
  let hi_v = (v(vco_p) - v(vco_n)) gt 0
  let up_v = hi_v[1,nv-1] gt hi_v[0,nv-2]
  let rises = floor(mean(up_v)*(nv-1) + 0.5)
  if rises >= 10
    let vd = v(vco_p) - v(vco_n)
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=5 > /dev/null
    meas tran tb when vd=0 rise=9 > /dev/null
    if (ta gt 0) and (tb gt ta)
      let f_run = 4/(tb - ta)
    else
      echo "error: a counted rising edge of the trial was not found"
    end
  end
end
