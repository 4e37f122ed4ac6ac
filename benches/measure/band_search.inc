* ------------------------------------------------------------------------------
* band_search.inc    oscillator band and control voltage for a frequency
* ------------------------------------------------------------------------------

* Reads fo, vmd, vlo and vhi in the const plot and sets the parameters b0 to
* b3 and vc of the deck, whose cells stay in reset during every trial. Leaves
* code_s, vc_s and period_s (the period measured there) and sets failed to 1
* when no trial within the count gives fo.
*
* The band is found at vmid, assuming only that the frequency falls as the
* code rises. Codes are bisected until two trials have oscillated, and each
* later code is predicted from the spacing measured between the last two,
* until two adjacent codes bracket fo. The control voltage is then found by
* the secant rule on log frequency until the error is under 0.5 %. Each trial
* runs for 11 periods at 0.8 fo, so a band below about 0.7 fo counts as 0 Hz,
* which the search takes as too slow.
setplot const
let lo     = -1
let hi     = 16
let flo    = -1
let fhi    = -1
let code   = 7
let cprev  = -1
let fband  = 0
let vcs    = vmd
let stage  = 0
let fprev  = 0
let vprev  = 0
let trials = 0
let failed = 0
let fnow   = 0
let pnow   = 0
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

  if stage = 0
    if fnow >= fo
      let lo = code
      let flo = fnow
    else
      let hi = code
      let fhi = fnow
    end
    if hi - lo > 1
      * next code, bisected until a spacing is measured
      let cnext = floor((lo + hi)/2)
      if fnow > 0 and fband > 0
        let kband = ln(fband/fnow)/(code - cprev)
        if kband > 0.005
          let cnext = floor(code + ln(fnow/fo)/kband + 0.5)
        end
      end
      if cnext <= lo
        let cnext = lo + 1
      end
      if cnext >= hi
        let cnext = hi - 1
      end
      if fnow > 0
        let cprev = code
        let fband = fnow
      end
      let code = cnext
    else
      if lo < 0
        * band 0 too slow at vmid, so tune it
        let code = 0
        let fprev = fhi
      else
        if hi > 15
          * band 15 too fast at vmid, so tune it
          let code = 15
          let fprev = flo
        else
          * keep the band that needs the smaller move of vctrl
          let code = lo
          let fprev = flo
          if fhi > 0
            if ln(fo/fhi) < ln(flo/fo)
              let code = hi
              let fprev = fhi
            end
          end
        end
      end
      if fprev <= 0
        let stage = 2
        let failed = 1
      else
        if abs(ln(fprev/fo)) < 0.005
          let fnow = fprev
          let stage = 2
        else
          * first step from a Kv/f of 0.6 per volt, then measured
          let vprev = vcs
          let vcs = vcs + ln(fo/fprev)/0.6
          let stage = 1
        end
      end
    end
  else
    if fnow <= 0
      let stage = 2
      let failed = 1
    else
      let err = ln(fnow/fo)
      if abs(err) < 0.005
        let stage = 2
      else
        let kv = (ln(fnow) - ln(fprev))/(vcs - vprev)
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
