* ------------------------------------------------------------------------------
* startup_step.inc    bias settling time after the enable edge
* ------------------------------------------------------------------------------

* Reads i(vm_cp) of the current transient, the string ib_op (operating point
* current in uA) and t_enable. Settled is the first point after which the
* current stays within 2 % of the operating point. A core that never settles
* reports the run's length.
let inputs = 0
let inputs = length(i(vm_cp)) gt 0
if inputs = 0
  echo "error: the transient lacks i(vm_cp)"
else
  let ierr   = abs(i(vm_cp)*1e6/$ib_op - 1)
  let last   = length(time) - 1
  let settle = last
  while settle > 0
    if ierr[settle - 1] > 0.02
      break
    end
    let settle = settle - 1
  end
  if ierr[last] > 0.02
    let startup_step_ns = (time[last] - t_enable)*1e9
    echo "note: no settling within the step run"
  else
    let startup_step_ns = (time[settle] - t_enable)*1e9
  end
  print startup_step_ns
end
