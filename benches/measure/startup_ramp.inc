* ------------------------------------------------------------------------------
* startup_ramp.inc    bias current and vmid at the end of the ramp run
* ------------------------------------------------------------------------------

* Reads i(vm_cp) and v(vmid) of the current transient and the strings ib_op
* (uA) and vmid_op (V) of the operating point. The start passes when the last
* point is within 2 % of the operating point in current and 0.5 % in vmid.
let inputs = 0
let inputs = length(i(vm_cp))*length(v(vmid)) gt 0
if inputs = 0
  echo "error: the transient lacks i(vm_cp) or v(vmid)"
else
  let last     = length(time) - 1
  let ib_end   = i(vm_cp)[last]*1e6
  let vmid_end = v(vmid)[last]
  let err_ib   = abs(ib_end/$ib_op - 1)
  let err_vmid = abs(vmid_end/$vmid_op - 1)
  let startup_ramp_ok = (err_ib lt 0.02) and (err_vmid lt 0.005)
  print ib_end vmid_end startup_ramp_ok
end
