* ------------------------------------------------------------------------------
* sweep_counts.inc    divider periods at one step of the frequency sweep
* ------------------------------------------------------------------------------

* Reads v(div_out) of the current transient, tpv, trv, the list periods (the
* expected counts from the first edge after release on) and the string f, the
* step's frequency. A step whose every period counts right sets f_pass to f.
* Any other step sets stop, and a period that the run does not reach counts
* as an error.
let inputs = 0
let inputs = length(v(div_out)) gt 0
if inputs = 0
  echo "error: the transient lacks v(div_out)"
  set f_pass = 0
  set stop = 1
else
  let nv = length(time)
  let hi = v(div_out) gt 0.9
  let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
  let rises = floor(mean(up)*(nv-1) + 0.5)
  let lost = 0
  let t_edge = 0
  if rises > 0
    meas tran t_edge when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
    if t_edge le trv
      let lost = lost + 1
    end
  end
  let t_last = t_edge
  let k = 1
  let errors = 0
  let checked = 0
  foreach m $periods
    let k = k + 1
    if k <= rises
      let t_edge = 0
      meas tran t_edge when v(div_out)=0.9 rise=$&k td=$&trv > /dev/null
      if t_edge le t_last
        let lost = lost + 1
      end
      let count = floor((t_edge - t_last)/tpv + 0.5)
      if count ne $m
        let errors = errors + 1
        echo period $&k counted $&count, expected $m
      end
      let checked = checked + 1
      let t_last = t_edge
    else
      let errors = errors + 1
    end
  end
  set run_errors = "$&errors"
  set run_checked = "$&checked"
  if lost > 0
    echo "error: $&lost divider edges that were counted were not found"
    set f_pass = 0
    set stop = 1
  else
    if $run_checked > 0
      if $run_errors = 0
        set f_pass = $f
      else
        set stop = 1
      end
    else
      set stop = 1
    end
    echo sweep $f GHz: $run_errors errors in $run_checked periods
  end
end
