* ------------------------------------------------------------------------------
* first_count.inc    divider count from reset release to its first edge
* ------------------------------------------------------------------------------

* The first count runs from the first oscillator edge after release, at the
* first multiple of tpv past trv. mod1 rises on a ck1 edge, and ck1 follows
* an oscillator edge by less than a period, so the count is the index of that
* oscillator edge. Reads v(xdut.ck1), nv, tpv, trv and t_div (the first
* divider edge after release). first stays 0 when ck1 has no edge before it.
let hi1 = v(xdut.ck1) gt 0.9
let up1 = (hi1[1,nv-1] gt hi1[0,nv-2]) and (time[1,nv-1] gt trv) and (time[1,nv-1] lt t_div)
let n1 = floor(mean(up1)*(nv-1) + 0.5)
let first = 0
if n1 > 0
  let t_ck1 = 0
  meas tran t_ck1 when v(xdut.ck1)=0.9 rise=$&n1 td=$&trv > /dev/null
  if t_ck1 gt trv
    let t_osc = tpv*ceil(trv/tpv)
    let first = floor((t_ck1 - t_osc)/tpv) + 1
  end
end
