* ------------------------------------------------------------------------------
* vco_figures.inc    band curves, gain, range, overlap and current
* ------------------------------------------------------------------------------

* Reads fmap, imap and amap (frequency, supply current and swing at slot
* 3*band + point, the points at the top, middle and bottom of the window),
* window (top minus bottom, in volts) and failures. The bands are expected
* to fall in frequency as the code rises.
let inputs = 0
let inputs = (length(fmap) eq 48)*(length(imap) eq 48)*(length(amap) eq 48)*(window gt 0)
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
  let swing = vecmin(amap)
  echo "idd_ma = $&idd"
  echo "idd_at_ghz = $&fnear"
  echo "swing_min_vpp = $&swing"
end
