* ------------------------------------------------------------------------------
* vco_point.inc    oscillator frequency, swing and current at one point
* ------------------------------------------------------------------------------

* Reads v(vco_p), v(vco_n) and i(vdda) of the current transient, settle,
* count, code, point and vnow, and writes slot 3*code + point of fmap, imap
* and amap. A point that cannot be measured adds to failures and leaves 0 in
* fmap.
let slot = 3*code + point
let inputs = 0
let inputs = length(v(vco_p))*length(v(vco_n))*length(i(vdda)) gt 0
if inputs = 0
  echo "error: the transient lacks v(vco_p), v(vco_n) or i(vdda)"
  let failures = failures + 1
  let fmap[slot] = 0
else
  let vd = v(vco_p) - v(vco_n)
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vd=0 rise=$&settle
  let rlast = settle + count
  meas tran tlast when vd=0 rise=$&rlast
  if tfirst < 0 or tlast < 0
    echo "error: no oscillation at band $&code vctrl $&vnow"
    let failures = failures + 1
    let fmap[slot] = 0
  else
    let fnow = count/(tlast - tfirst)
    let vmax = -1
    let vmin = -1
    let iavg = 1
    meas tran vmax max v(vco_p) from=$&tfirst to=$&tlast
    meas tran vmin min v(vco_p) from=$&tfirst to=$&tlast
    meas tran iavg avg i(vdda) from=$&tfirst to=$&tlast
    if vmax < 0 or vmin < 0 or iavg > 0
      echo "error: swing or current not measured at band $&code vctrl $&vnow"
      let failures = failures + 1
    end
    let fmap[slot] = fnow
    let imap[slot] = -iavg
    let amap[slot] = vmax - vmin
  end
end
