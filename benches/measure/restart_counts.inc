* ------------------------------------------------------------------------------
* restart_counts.inc    first three divider counts after reset release
* ------------------------------------------------------------------------------

* Reads v(div_out) and v(xdut.ck1) of the current transient, tpv, trv and the
* modulus. A divider with fewer than three edges counts three errors.
let inputs = 0
let inputs = length(v(div_out))*length(v(xdut.ck1)) gt 0
let lost = 0
if inputs = 0
  echo "error: the transient lacks v(div_out) or v(xdut.ck1)"
else
  let nv = length(time)
  let hi = v(div_out) gt 0.9
  let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
  let rises = floor(mean(up)*(nv-1) + 0.5)
  let errors = 0
  if rises < 3
    let errors = 3
    echo only $&rises divider edges after release
  else
    let t1 = 0
    let t2 = 0
    let t3 = 0
    meas tran t1 when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
    meas tran t2 when v(div_out)=0.9 rise=2 td=$&trv > /dev/null
    meas tran t3 when v(div_out)=0.9 rise=3 td=$&trv > /dev/null
    if (t1 le trv) or (t2 le t1) or (t3 le t2)
      let lost = 1
    end
    let t_div = t1
    .include first_count.inc
    let second = floor((t2 - t1)/tpv + 0.5)
    let third = floor((t3 - t2)/tpv + 0.5)
    echo counts after release: $&first $&second $&third
    if first ne modulus
      let errors = errors + 1
    end
    if second ne modulus
      let errors = errors + 1
    end
    if third ne modulus
      let errors = errors + 1
    end
  end
  if lost > 0
    echo "error: a divider edge that was counted was not found"
  else
    echo "restart_count_errors = $&errors"
  end
end
