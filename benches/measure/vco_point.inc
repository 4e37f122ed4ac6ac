* ------------------------------------------------------------------------------
* vco_point.inc    oscillator frequency, swing and power at one point
* ------------------------------------------------------------------------------

* Reads v(vco_p), v(vco_n), v(vosc), v(xdut.load_bias), i(vdda) and i(vosc)
* of the current transient, settle, count, code, point and vnow, and writes
* slot 3*code + point of fmap, imap, amap, pmap and rmap. A point that cannot
* be measured adds to failures and leaves 0 in fmap.
let slot = 3*code + point
* A line that names a missing vector fails and leaves its variable at 0.
let voltages = 0
let currents = 0
let voltages = length(v(vco_p))*length(v(vco_n))*length(v(vosc))*length(v(xdut.load_bias)) gt 0
let currents = length(i(vdda))*length(i(vosc)) gt 0
let inputs = voltages*currents
if inputs = 0
  echo "error: the transient lacks v(vco_p), v(vco_n), v(vosc), v(xdut.load_bias), i(vdda) or i(vosc)"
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

    * every measure starts from a value it cannot return
    let pmax = -1
    let pmin = -1
    let nmax = -1
    let nmin = -1
    let iavg = 1
    let iosc = 1
    let vsup = -1
    let vbias = -1
    meas tran pmax max v(vco_p) from=$&tfirst to=$&tlast
    meas tran pmin min v(vco_p) from=$&tfirst to=$&tlast
    meas tran nmax max v(vco_n) from=$&tfirst to=$&tlast
    meas tran nmin min v(vco_n) from=$&tfirst to=$&tlast
    meas tran iavg avg i(vdda) from=$&tfirst to=$&tlast
    meas tran iosc avg i(vosc) from=$&tfirst to=$&tlast
    meas tran vsup avg v(vosc) from=$&tfirst to=$&tlast
    meas tran vbias avg v(xdut.load_bias) from=$&tfirst to=$&tlast
    let lost = (pmax lt 0) + (pmin lt 0) + (nmax lt 0) + (nmin lt 0)
    let lost = lost + (iavg gt 0) + (iosc gt 0) + (vsup lt 0) + (vbias lt 0)
    if lost > 0
      echo "error: swing, current or bias not measured at band $&code vctrl $&vnow"
      let failures = failures + 1
    end
    let swing = pmax - pmin
    if nmax - nmin < swing
      let swing = nmax - nmin
    end
    let fmap[slot] = fnow
    let imap[slot] = -iavg - iosc
    let amap[slot] = swing
    let pmap[slot] = -iosc*vsup
    let rmap[slot] = vsup - vbias
  end
end
