* ------------------------------------------------------------------------------
* band_search.inc    oscillator band and control voltage for a frequency
* ------------------------------------------------------------------------------

* Reads fo, vmd, vlo and vhi in the const plot and sets the parameters b0 to
* b3 and vc of the deck, whose cells stay in reset during every trial. Leaves
* code_s, vc_s and period_s (the period measured there) and sets failed to 1
* when no trial within the count gives fo.
*
* The band is the one that needs the smaller move of vctrl from vmid to reach
* fo, as between the two adjacent bands that bracket it. Each band's period
* at vmid is taken as the table's shape times a scale, and every trial at
* vmid sets the scale afresh, so the search moves to the predicted band
* until it stays. The control voltage then takes one step by the band's
* Kv/f and further steps by the secant rule on log frequency, until the
* error is under 1 %.
setplot const

* band table of the vco bench at vmid and tt, period in ns and Kv/f in 1/V
* written by benches/band_table.py from the vco bench at tt on commit 9257f70
compose shape  values 0.552 0.649 0.732 0.841 0.887 1.004 1.121 1.246
+                     1.294 1.417 1.569 1.692 1.819 1.944 2.131 2.241
compose kvband values 0.59 0.61 0.65 0.65 0.68 0.69 0.73 0.72
+                     0.74 0.73 0.78 0.76 0.85 0.82 0.84 0.81

* The ring's speed follows vmid over the process corners, so the first scale
* comes from it. The scale is taken 10 % slow, so the first band errs fast
* rather than below the counted window.
let scale  = 1e-9*exp(-7.5*(vmd - 1.025))*1.1
let tol    = 0.01
let code   = 0
let vcs    = vmd
let stage  = 0
let moves  = 0
let fprev  = 0
let vprev  = 0
let trials = 0
let failed = 0
let fnow   = 0
let pnow   = 0
let slowest = 16
let fmid   = vector(16)*0

* first band from the scale
let best = 1e9
let k = 0
while k < 16
  let miss = abs(ln(scale*shape[k]*fo))
  if miss < best
    let best = miss
    let code = k
  end
  let k = k + 1
end

* Each trial runs for 11 periods at 0.8 fo, so a band below about 0.7 fo
* counts as 0 Hz.
while stage < 2
  let x0 = code - 2*floor(code/2)
  let x1 = floor(code/2) - 2*floor(code/4)
  let x2 = floor(code/4) - 2*floor(code/8)
  let x3 = floor(code/8)
  alterparam b0 = $&x0
  alterparam b1 = $&x1
  alterparam b2 = $&x2
  alterparam b3 = $&x3
  set vc_s = "$&vcs"
  alterparam vc = $vc_s

  reset
  let tstep = 1/(50*fo)
  let tstop = 11/(0.8*fo)
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  .include trial_frequency.inc
  set fn = "$&f_run"
  setplot const
  let fnow = $fn
  let trials = trials + 1
  echo trial $&trials: band $&code vctrl $&vcs V, $&fnow Hz

  let err = 0
  if fnow > 0
    let err = ln(fnow/fo)
  end

  if stage = 0
    * band at vmid
    if fnow <= 0
      * below the counted window, so slower than about 0.7 fo
      let slowest = code
      let scale = 1/(0.6*fo*shape[code])
      if code = 0
        let stage = 2
        let failed = 1
      end
    else
      let fmid[code] = fnow
      let scale = 1/(fnow*shape[code])
      if abs(err) < tol
        let stage = 2
      end
    end
    if stage = 0
      let cprev = code
      let best = 1e9
      let k = 0
      while k < slowest
        let miss = abs(ln(scale*shape[k]*fo))
        if miss < best
          let best = miss
          let code = k
        end
        let k = k + 1
      end

      * A band measured before is judged by its own trial.
      if (code ne cprev) and (fmid[code] > 0)
        if (fnow <= 0) or (abs(ln(fmid[code]/fo)) < abs(err))
          let fnow = fmid[code]
          let err = ln(fnow/fo)
        else
          let code = cprev
        end
        let cprev = code
      end

      let known = 1
      if code = cprev
        let stage = 1
      else
        let known = 0
        let moves = moves + 1
        let fnow = 1/(scale*shape[code])
        let err = ln(fnow/fo)
        if moves > 2
          * the prediction keeps moving, so the last band is tuned from it
          let stage = 1
        end
      end
      if stage = 1
        * first step by the band's Kv/f, later ones by the secant rule
        let fprev = known*fnow
        let vprev = vcs
        let vcs = vcs - err/kvband[code]
        if vcs < vlo - 0.15
          let vcs = vlo - 0.15
        end
        if vcs > vhi + 0.15
          let vcs = vhi + 0.15
        end
      end
    end
  else
    if fnow <= 0
      let stage = 2
      let failed = 1
    else
      if abs(err) < tol
        let stage = 2
      else
        let kv = kvband[code]
        if fprev > 0
          let kv = (ln(fnow) - ln(fprev))/(vcs - vprev)
        end
        if kv < 0.05
          let kv = 0.05
        end
        let vn = vcs - err/kv
        if vn < vlo - 0.15
          let vn = vlo - 0.15
        end
        if vn > vhi + 0.15
          let vn = vhi + 0.15
        end
        let fprev = fnow
        let vprev = vcs
        let vcs = vn
      end
    end
  end
  if trials >= 12
    if stage < 2
      let stage = 2
      let failed = 1
    end
  end
end

* the chosen point, for the deck's own runs
let x0 = code - 2*floor(code/2)
let x1 = floor(code/2) - 2*floor(code/4)
let x2 = floor(code/4) - 2*floor(code/8)
let x3 = floor(code/8)
alterparam b0 = $&x0
alterparam b1 = $&x1
alterparam b2 = $&x2
alterparam b3 = $&x3
set code_s = "$&code"
set vc_s = "$&vcs"
alterparam vc = $vc_s
if fnow > 0
  let pnow = 1/fnow
end
set period_s = "$&pnow"
