* ------------------------------------------------------------------------------
* divider_counts.inc    divider periods against the expected moduli
* ------------------------------------------------------------------------------

* Reads v(div_out), v(xdut.ck1), i(vdda) and i(vddd) of the current transient,
* tpv, trv, the string ta_text (start of the current window) and the list
* moduli, whose first entry is the count from release to the first edge, and
* the string osc_first where the bench sets it. A period that the run does
* not reach is an error, not a checked count.
let inputs = 0
let inputs = length(v(div_out))*length(v(xdut.ck1))*length(i(vdda))*length(i(vddd)) gt 0
let rises = 0
if inputs = 0
  echo "error: the transient lacks v(div_out), v(xdut.ck1), i(vdda) or i(vddd)"
else
  let nv = length(time)
  let hi = v(div_out) gt 0.9
  let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
  let rises = floor(mean(up)*(nv-1) + 0.5)
  if rises < 1
    echo "error: the divider made no edge after release"
  end
end

if rises >= 1
  let lost = 0
  let t_edge = 0
  meas tran t_edge when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
  if t_edge le trv
    let lost = lost + 1
  end
  let t_div = t_edge
  .include first_count.inc

  * A bench driven by the ring gives its first edge after release in
  * osc_first, which replaces the ideal clock's edge at a multiple of tpv.
  if $?osc_first
    if n1 > 0
      if t_ck1 gt trv
        let first = floor((t_ck1 - $osc_first)/tpv) + 1
      end
    end
  end

  * periods in order, the first from release
  let t_last = t_edge
  let k = 0
  let errors = 0
  let checked = 0
  foreach m $moduli
    let k = k + 1
    if k = 1
      if first ne $m
        let errors = errors + 1
        echo first period after release counted $&first, expected $m
      end
      let checked = checked + 1
    else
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
  end

  * supply current over the checked periods
  let i_a = 1e30
  let i_d = 1e30
  meas tran i_a avg i(vdda) from=$ta_text to=$&t_last > /dev/null
  meas tran i_d avg i(vddd) from=$ta_text to=$&t_last > /dev/null
  if (i_a ge 1e30) or (i_d ge 1e30) or (k < 1)
    let lost = lost + 1
  end
  let idd = -1000*(i_a + i_d)

  if lost > 0
    echo "error: $&lost divider measures found nothing"
  else
    echo "count_errors = $&errors"
    echo "counts_checked = $&checked"
    echo "idd_ma = $&idd"
  end
end
