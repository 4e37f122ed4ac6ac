* ------------------------------------------------------------------------------
* trial_frequency.inc    oscillator frequency of one band search trial
* ------------------------------------------------------------------------------

* Reads v(vco_p) and v(vco_n) of the current transient and sets f_run to the
* frequency over trial_periods periods from rising edge trial_rise of
* vco_p - vco_n, 4 from the 5th where the deck sets neither. A run that
* lacks one more rising edge than the last counted gives 0, which the search
* takes as no oscillation.
let f_run = 0
let first_rise = 5
let periods = 4
if $?trial_rise
  let first_rise = $trial_rise
end
if $?trial_periods
  let periods = $trial_periods
end
let last_rise = first_rise + periods
let inputs = 0
let inputs = length(v(vco_p))*length(v(vco_n)) gt 0
if inputs = 0
  echo "error: the transient lacks v(vco_p) or v(vco_n)"
else
  let nv = length(time)
  let hi_v = (v(vco_p) - v(vco_n)) gt 0
  let up_v = hi_v[1,nv-1] gt hi_v[0,nv-2]
  let rises = floor(mean(up_v)*(nv-1) + 0.5)
  if rises > last_rise
    let vd = v(vco_p) - v(vco_n)
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=$&first_rise > /dev/null
    meas tran tb when vd=0 rise=$&last_rise > /dev/null
    if (ta gt 0) and (tb gt ta)
      let f_run = periods/(tb - ta)
    else
      echo "error: a counted rising edge of the trial was not found"
    end
  end
end
