pump bench: static phase error of the detector and charge pump
* ------------------------------------------------------------------------------
* pump.sp    static phase error of the pump at each preset level
* ------------------------------------------------------------------------------

.include $ROOT/benches/pump_common.inc

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Raw values go to pump_raw.txt, and benches/pump_figures.py turns them into
* the figures.
.control
set num_threads=1
set errors = 0
echo "format 1" > pump_raw.txt

* operating point in reset, without a held node
op
let vh = v(vdd)/2
set vhalf = "$&vh"
let vsup = v(vdd)
let vl = v(vwin_lo)
let vm = v(vmid)
let vt = v(vwin_hi)
set v_lo = "$&vl"
set v_mid = "$&vm"
set v_hi = "$&vt"
let start_high = v(up) + v(dn) + v(miss) + v(xpfd.up_i) + v(xpfd.dn_i)
if start_high > 0.1
  echo error: the detector does not start cleared
  set errors = 1
end
echo "vdd $&vsup" >> pump_raw.txt
echo "ref lo $v_lo" >> pump_raw.txt
echo "ref mid $v_mid" >> pump_raw.txt
echo "ref hi $v_hi" >> pump_raw.txt

* osc stopped
alterparam oscon = 0

* net charge of the second cycle at skews of -20 and +20 ps, at each preset
* The step is held at 10 ps because longer steps misjudge the switch transients
* by 0.4 to 3 fC a cycle. The skew is read again at the detector pins, so the
* static error does not carry the mismatch of the bench's own input buffers.
foreach level 1 2 3
  if $level = 1
    set vs = $v_lo
  end
  if $level = 2
    set vs = $v_mid
  end
  if $level = 3
    set vs = $v_hi
  end
  alterparam vstart = $vs
  foreach lag -20e-12 20e-12
    alterparam skew = $lag
    reset
    tran 10p 23n 0 10p
    let qa = -1e30
    let qb = -1e30
    let tpr = -1e30
    let tpd = -1e30
    let tdr = -1e30
    let tdf = -1e30
    let mpeak = -1e30
    meas tran qa find v(qpump) at=12.5n > /dev/null
    meas tran qb find v(qpump) at=22.5n > /dev/null
    meas tran tpr when v(ref)=$vhalf rise=1 td=12.5n > /dev/null
    meas tran tpd when v(div)=$vhalf rise=1 td=12.5n > /dev/null
    meas tran tdr when v(dn)=$vhalf rise=1 td=12.5n > /dev/null
    meas tran tdf when v(dn)=$vhalf fall=1 td=12.5n > /dev/null
    meas tran mpeak max v(miss) from=3.5n to=23n > /dev/null
    if qa < -1e29 or qb < -1e29 or tpr < -1e29 or tpd < -1e29 or tdr < -1e29 or tdf < -1e29 or mpeak < -1e29
      echo error: no pump charge at code $level, skew $lag
      set errors = 1
    end
    if mpeak > $vhalf
      echo error: miss rose during the static run at code $level, skew $lag
      set errors = 1
    end
    let vfirst = v(vctrl_cp)[0]
    if abs(vfirst - $vs) > 1e-3
      echo error: vctrl_cp starts at $&vfirst, not at $vs
      set errors = 1
    end
    let q = (qb - qa)*1e-12
    let sk = tpd - tpr
    let wdn = tdf - tdr
    echo "charge $level $lag $&q" >> pump_raw.txt
    echo "skew $level $lag $&sk" >> pump_raw.txt
    echo "dnwidth $level $lag $&wdn" >> pump_raw.txt
  end
end
alterparam skew = 0

echo "errors $errors" >> pump_raw.txt
.endc
.end
