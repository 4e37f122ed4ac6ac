* ------------------------------------------------------------------------------
* vco_figures.inc    band curves, gain, range, overlap, swing and power
* ------------------------------------------------------------------------------

* Reads fmap, imap, amap, pmap and rmap (frequency, supply current, least
* swing of either output, the cell's own power and the replica's DC swing at
* slot 3*band + point, the points at the top, middle and bottom of the
* window), window (top minus bottom, in volts) and failures. The bands are
* expected to fall in frequency as the code rises.
let inputs = 0
let inputs = (length(fmap) eq 48)*(length(imap) eq 48)*(length(amap) eq 48)*(window gt 0)
let inputs = inputs*(length(pmap) eq 48)*(length(rmap) eq 48)
if inputs eq 0
  echo "error: the band maps or the window are missing or of the wrong size"
end
if (inputs gt 0) and (failures gt 0)
  echo "error: $&failures points did not oscillate, no figures printed"
end

if (inputs gt 0) and (failures eq 0)
  let code = 0
  while code < 16
    let flo = fmap[3*code + 2]/1e9
    let fmid = fmap[3*code + 1]/1e9
    let fhi = fmap[3*code]/1e9
    let kv = (fhi - flo)*1e3/window
    let kvf = kv/(1e3*fmid)
    echo "f_b{$&code}_lo_ghz = $&flo"
    echo "f_b{$&code}_mid_ghz = $&fmid"
    echo "f_b{$&code}_hi_ghz = $&fhi"
    echo "kv_b{$&code}_mhz_per_v = $&kv"
    echo "kvf_b{$&code}_per_v = $&kvf"
    let code = code + 1
  end

  let flowest = vecmin(fmap)/1e9
  let fhighest = vecmax(fmap)/1e9
  echo "f_low_ghz = $&flowest"
  echo "f_high_ghz = $&fhighest"

  * overlap of adjacent bands as a share of the narrower span
  let overlap = 1e3
  let order = 0
  let code = 0
  while code < 15
    let lo_a = fmap[3*code + 2]
    let hi_a = fmap[3*code]
    let lo_b = fmap[3*code + 5]
    let hi_b = fmap[3*code + 3]
    let span = hi_a - lo_a
    if hi_b - lo_b < span
      let span = hi_b - lo_b
    end
    let common = hi_b - lo_a
    if hi_a < hi_b
      let common = hi_a - lo_a
    end
    if lo_b > lo_a
      let common = common - (lo_b - lo_a)
    end
    let share = 100*common/span
    if share < overlap
      let overlap = share
    end
    if fmap[3*code + 3] >= fmap[3*code] or fmap[3*code + 4] >= fmap[3*code + 1] or fmap[3*code + 5] >= fmap[3*code + 2]
      let order = order + 1
    end
    let code = code + 1
  end
  echo "band_overlap_pct = $&overlap"
  echo "band_order_errors = $&order"

  * supply current at the point nearest 1.2 GHz
  let distance = abs(fmap - 1.2e9)
  let nearest = 0
  let slot = 0
  while slot < 48
    if distance[slot] < distance[nearest]
      let nearest = slot
    end
    let slot = slot + 1
  end
  let idd = imap[nearest]*1e3
  let fnear = fmap[nearest]/1e9
  echo "idd_ma = $&idd"
  echo "idd_at_ghz = $&fnear"

  * least swing and largest shortfall over the points from 0.8 to 1.2 GHz
  let inside = 0
  let swing = 1e3
  let shortfall = -1e3
  let slot = 0
  while slot < 48
    if fmap[slot] >= 0.8e9 and fmap[slot] <= 1.2e9
      let inside = inside + 1
      if amap[slot] < swing
        let swing = amap[slot]
      end
      let deficit = 100*(rmap[slot] - amap[slot])/rmap[slot]
      if deficit > shortfall
        let shortfall = deficit
      end
    end
    let slot = slot + 1
  end
  if inside eq 0
    echo "error: no point lies from 0.8 to 1.2 GHz, no swing printed"
  else
    echo "swing_min_vpp = $&swing"
    echo "swing_shortfall_pct = $&shortfall"
  end

  * Power at 1.2 GHz, interpolated in frequency between the two points of
  * the band whose middle is nearest that bracket it.
  let band = 0
  let code = 0
  while code < 16
    if abs(fmap[3*code + 1] - 1.2e9) < abs(fmap[3*band + 1] - 1.2e9)
      let band = code
    end
    let code = code + 1
  end
  let upper = -1
  let lower = -1
  if fmap[3*band + 1] <= 1.2e9 and fmap[3*band] >= 1.2e9
    let upper = 3*band
    let lower = 3*band + 1
  end
  if fmap[3*band + 2] <= 1.2e9 and fmap[3*band + 1] > 1.2e9
    let upper = 3*band + 1
    let lower = 3*band + 2
  end
  if upper < 0
    echo "error: band $&band does not bracket 1.2 GHz, no power printed"
  else
    let share = (1.2e9 - fmap[lower])/(fmap[upper] - fmap[lower])
    let power = 1e3*(pmap[lower] + share*(pmap[upper] - pmap[lower]))
    echo "power_mw = $&power"
    echo "power_band = $&band"
  end
end
