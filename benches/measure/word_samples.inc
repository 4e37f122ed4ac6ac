* ------------------------------------------------------------------------------
* word_samples.inc    modulus word sampled at each rising reference edge
* ------------------------------------------------------------------------------

* Reads w0 to w4 (w0 the least significant bit) and vddd of the current
* transient, whose step is tref/nstep, and nskip, ncycle and nstep. Cycle k
* is sampled nstep/2 steps after its start, at the rising edge. A bit between
* 0.2 and 0.8 of the supply is invalid.
let inputs = 0
let inputs = length(w0)*length(w1)*length(w2)*length(w3)*length(w4)*length(vddd) gt 0
if inputs = 0
  echo "error: the transient lacks a word bit or vddd"
else
  linearize w0 w1 w2 w3 w4 vddd
  let vhigh   = 0.8 * vddd[0]
  let vlow    = 0.2 * vddd[0]
  let total   = 0
  let count   = 0
  let invalid = 0
  let m_min   = 99
  let m_max   = -99
  let k = nskip
  while k < nskip + ncycle
    let i = nstep / 2 + nstep * k
    if i ge length(w0)
      break
    end
    let bits = vector(5)
    let bits[0] = w0[i]
    let bits[1] = w1[i]
    let bits[2] = w2[i]
    let bits[3] = w3[i]
    let bits[4] = w4[i]
    let invalid = invalid + 5 * mean((bits gt vlow) and (bits lt vhigh))
    let m = (bits[0] gt vhigh) + 2 * (bits[1] gt vhigh) + 4 * (bits[2] gt vhigh)
    let m = m + 8 * (bits[3] gt vhigh) + 16 * (bits[4] gt vhigh)
    let total = total + m
    let count = count + 1
    if m lt m_min
      let m_min = m
    end
    if m gt m_max
      let m_max = m
    end
    let k = k + 1
  end

  if (count eq ncycle) and (invalid eq 0) and (m_min ge 5) and (m_max le 16)
    let mean_m = total / count
    echo "mean_m = $&mean_m"
    echo "m_min = $&m_min"
    echo "m_max = $&m_max"
  else
    echo "error: $&count samples, $&invalid bits between the logic levels, word $&m_min to $&m_max"
  end
end
