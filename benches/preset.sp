preset bench: miss window, detector reset, leakage and preset of the pump
* ------------------------------------------------------------------------------
* preset.sp    miss window, detector reset and preset settling
* ------------------------------------------------------------------------------

.include $ROOT/benches/pump_common.inc

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Raw values go to preset_raw.txt and the preset steps to preset_settle.txt.
* benches/pump_figures.py turns them into the figures.
.control
set num_threads=1
set errors = 0
echo "format 1" > preset_raw.txt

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
echo "vdd $&vsup" >> preset_raw.txt
echo "ref lo $v_lo" >> preset_raw.txt
echo "ref mid $v_mid" >> preset_raw.txt
echo "ref hi $v_hi" >> preset_raw.txt

* detector state in reset for every level of ref, div and osc
set uncleared = 0
foreach refin 0 1
  foreach divin 0 1
    foreach oscin 0 1
      alterparam refhi = $refin
      alterparam divhi = $divin
      alterparam oschi = $oscin
      reset
      op
      let high = v(up) + v(dn) + v(miss) + v(xpfd.up_i) + v(xpfd.dn_i)
      if high > 0.1
        echo error: detector not cleared with ref $refin, div $divin, osc $oscin
        let count = $uncleared + 1
        set uncleared = "$&count"
      end
    end
  end
end
echo "uncleared $uncleared" >> preset_raw.txt
alterparam refhi = 0
alterparam divhi = 0
alterparam oschi = 0

* leakage into the pump output with the preset off, pump idle, read at the
* operating point that the transient finds with vctrl_cp held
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
  reset
  tran 1p 2p
  let il = i(vsense)[0]
  echo "leak $level $&il" >> preset_raw.txt
end

* dummy node against vctrl_cp at both window edges
alterparam oscon = 0
foreach level 1 3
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
  reset
  tran 10p 12n 0 50p
  let dd = v(xcp.dummy) - v(vctrl_cp)
  let derr = -1e30
  meas tran derr avg dd from=10n to=12n > /dev/null
  if derr < -1e29
    echo error: no dummy error at $level
    set errors = 1
  end
  echo "dummy $level $&derr" >> preset_raw.txt
end

* fractional-lock wander at 0.8 and 1.2 GHz, up current inside the 2-period pulse
set vs = $v_mid
alterparam vstart = $vs
alterparam oscon = 1
alterparam wander = 1
alterparam tosc = 1.25n
reset
tran 10p 55n 0 50p
let mpeak = -1e30
let iup = -1e30
meas tran mpeak max v(miss) from=3.5n to=55n > /dev/null
meas tran iup avg i(vsense) from=15.8n to=17.2n > /dev/null
if mpeak < -1e29 or iup < -1e29
  echo error: no miss level or up current at 0.8 GHz
  set errors = 1
end
echo "miss_peak 0.8 $&mpeak" >> preset_raw.txt
echo "current up $&iup" >> preset_raw.txt

alterparam tosc = 0.83333n
reset
tran 10p 55n 0 50p
let mpeak = -1e30
meas tran mpeak max v(miss) from=3.5n to=55n > /dev/null
if mpeak < -1e29
  echo error: no miss level at 1.2 GHz
  set errors = 1
end
echo "miss_peak 1.2 $&mpeak" >> preset_raw.txt

* missing fourth ref edge at 0.8 GHz, down current while DN waits
alterparam wander = 0
alterparam tosc = 1.25n
alterparam lost = 1
reset
tran 10p 45n 0 50p
let tref = -1e30
let tmiss = -1e30
let idn = -1e30
meas tran tref when v(ref)=$vhalf rise=3 > /dev/null
meas tran tmiss when v(miss)=$vhalf rise=1 > /dev/null
meas tran idn avg i(vsense) from=35.8n to=37.2n > /dev/null
if tref < -1e29 or tmiss < -1e29 or idn < -1e29
  echo error: no miss after the missing ref edge
  set errors = 1
end
echo "ref_third $&tref" >> preset_raw.txt
echo "miss_rise $&tmiss" >> preset_raw.txt
echo "current dn $&idn" >> preset_raw.txt

* preset steps through every pair of references with the pump frozen
* vstart is still vmid
alterparam lost = 0
alterparam oscon = 0
alterparam tosc = 1
alterparam frozen = 1
alterparam trst = 1
alterparam thold = 1u
alterparam tstep = 8u
alterparam c0 = 2
alterparam c1 = 1
alterparam c2 = 3
alterparam c3 = 2
alterparam c4 = 3
alterparam c5 = 1
alterparam c6 = 2
reset
tran 10n 49u 0 50n
wrdata preset_settle.txt v(vctrl_cp) v(xlf.nzero) v(vctrl)
echo "settle_first 1e-06" >> preset_raw.txt
echo "settle_step 8e-06" >> preset_raw.txt
echo "settle_codes 1 3 2 3 1 2" >> preset_raw.txt

echo "errors $errors" >> preset_raw.txt
.endc
.end
