* ------------------------------------------------------------------------------
* reset_state.inc    latch nodes left between states by the operating point
* ------------------------------------------------------------------------------

* Reads the operating point, with v(vdda) and the lists cml_pos and cml_neg
* (the two sides of each CML latch, in order) and cmos_nodes. A CML pair is
* set when its sides are at least 0.3 V apart, a CMOS node when it is within
* a fifth of the supply from a rail. A node that is missing keeps its level
* at the starting value, which no node can reach.
let vd = 0
let vd = v(vdda)
let unset = 0
let missing = 0
let checked = 0
if vd le 0
  let missing = missing + 1
end
if $#cml_pos ne $#cml_neg
  let missing = missing + 1
end

* CML pairs
let k = 1
while k <= $#cml_pos
  set pos = $cml_pos[$&k]
  set neg = $cml_neg[$&k]
  let split = -1
  let split = abs(v($pos) - v($neg))
  let checked = checked + 1
  if split < 0
    let missing = missing + 1
  else
    if split < 0.3
      let unset = unset + 1
      echo unset latch $pos
    end
  end
  let k = k + 1
end

* CMOS nodes
foreach node $cmos_nodes
  let level = -100
  let level = v($node)/vd
  let checked = checked + 1
  if level < -99
    let missing = missing + 1
  else
    if abs(level - 0.5) < 0.3
      let unset = unset + 1
      echo unset node $node
    end
  end
end

if checked = 0
  let missing = missing + 1
end
if missing > 0
  echo "error: $&missing nodes of the reset check are missing"
else
  echo "op_unset_nodes = $&unset"
end
