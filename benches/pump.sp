pump bench: phase detector, charge pump and loop filter
* ------------------------------------------------------------------------------
* pump.sp    static phase error and miss window of the pump
* ------------------------------------------------------------------------------

.param skew   = 0        ; div lag, positive when div is late
.param wander = 0        ; scale of the div wander pattern
.param tosc   = 1.25n    ; osc period
.param lost   = 0        ; 1 drops the fourth ref edge
.param oscon  = 1        ; 0 stops osc
.param thold  = 8n       ; vctrl_cp is held until then
.param vhold  = 1.025    ; held vctrl_cp
.param tedge  = 50p
.param tfirst = 5n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Iib     ib      0  20u
Vmid    vmid    0  1.025
Vwlo    vwin_lo 0  0.8
Vwhi    vwin_hi 0  1.25

* trim code 5, the lowest in use
Vtrim0  trim0   0  {vdd}
Vtrim1  trim1   0  0
Vtrim2  trim2   0  {vdd}
Vtrim3  trim3   0  0
Vfreeze freeze  0  0
Vpreset preset  0  0

* arm rises after the first edge pair has reset the detector, so any start-up
* state left by the operating point cannot raise miss
Varm    arm     0  PWL(0 0 7n 0 7.1n {vdd})

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Vref ref_src 0 PWL(0 0
+ {tfirst+0n} 0 {tfirst+0n+tedge} {vdd} {tfirst+0n+5n} {vdd} {tfirst+0n+5n+tedge} 0
+ {tfirst+10n} 0 {tfirst+10n+tedge} {vdd} {tfirst+10n+5n} {vdd} {tfirst+10n+5n+tedge} 0
+ {tfirst+20n} 0 {tfirst+20n+tedge} {vdd} {tfirst+20n+5n} {vdd} {tfirst+20n+5n+tedge} 0
+ {tfirst+30n} 0 {tfirst+30n+tedge} {vdd*(1-lost)} {tfirst+30n+5n} {vdd*(1-lost)} {tfirst+30n+5n+tedge} 0
+ {tfirst+40n} 0 {tfirst+40n+tedge} {vdd} {tfirst+40n+5n} {vdd} {tfirst+40n+5n+tedge} 0
+ )

* div wanders by up to two osc periods, as in fractional lock
Vdiv div_src 0 PWL(0 0
+ {tfirst+0n+skew+wander*0*tosc} 0 {tfirst+0n+skew+wander*0*tosc+tedge} {vdd} {tfirst+0n+skew+wander*0*tosc+3n} {vdd} {tfirst+0n+skew+wander*0*tosc+3n+tedge} 0
+ {tfirst+10n+skew+wander*2*tosc} 0 {tfirst+10n+skew+wander*2*tosc+tedge} {vdd} {tfirst+10n+skew+wander*2*tosc+3n} {vdd} {tfirst+10n+skew+wander*2*tosc+3n+tedge} 0
+ {tfirst+20n+skew+wander*-2*tosc} 0 {tfirst+20n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n+tedge} 0
+ {tfirst+30n+skew+wander*1.5*tosc} 0 {tfirst+30n+skew+wander*1.5*tosc+tedge} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n+tedge} 0
+ {tfirst+40n+skew+wander*-2*tosc} 0 {tfirst+40n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n+tedge} 0
+ )

Vosc osc_src 0 PULSE(0 {vdd*oscon} 0 {tedge} {tedge} {tosc/2-tedge} {tosc})

Xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
Xbuf_div div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_1
Xinv_osc osc_src 0 0 vdd vdd osc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
Xpfd ref div arm osc up upb dn dnb miss vdd 0 pfd
Xcp  up upb dn dnb miss freeze preset trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi
+    vcp vlo vhi vdd 0 cp
Vsense vcp vctrl_cp 0
Fcharge 0 qpump Vsense 1
Ccharge qpump 0 1p
Rcharge qpump 0 1e12
.ic v(qpump)=0
Xlf  vctrl_cp vctrl 0 loop_filter

* oscillator gate load and flag loads
XCvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xld_lo vlo 0 0 vdd vdd vlo_n sky130_fd_sc_hd__inv_1
Xld_hi vhi 0 0 vdd vdd vhi_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Start-up hold
* ------------------------------------------------------------------------------
* The switch holds vctrl_cp through the operating point and the first edge
* pair, so that the start-up charge of an arbitrary initial detector state does
* not settle through the measured cycles. Its off resistance leaks under 1 fA.
Vset  vset 0 {vhold}
Vhctl hctl 0 PWL(0 1 {thold} 1 {thold+100p} 0)
Shold vctrl_cp vset hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15

* idle detector at the operating point
.nodeset v(xpfd.up_i)=0 v(xpfd.dn_i)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
set errors = 0

* dummy node against held vctrl_cp at both window edges, after the first edge
* pair has left the detector idle
alterparam oscon = 0
alterparam thold = 1
alterparam vhold = 0.8
reset
tran 10p 12n 0 50p
let dd = v(xcp.dummy) - v(vctrl_cp)
let derr = -1e30
meas tran derr avg dd from=10n to=12n
if derr < -1e29
  echo error: no dummy error at 0.8 V
  set errors = 1
end
let derr = derr*1000
set derr_lo = "$&derr"

alterparam vhold = 1.25
reset
tran 10p 12n 0 50p
let dd = v(xcp.dummy) - v(vctrl_cp)
let derr = -1e30
meas tran derr avg dd from=10n to=12n
if derr < -1e29
  echo error: no dummy error at 1.25 V
  set errors = 1
end
let derr = derr*1000
set derr_hi = "$&derr"

* net charge of the second cycle at skews of -20 and +20 ps
* The step is held at 10 ps because longer steps misjudge the switch transients
* by 0.4 to 3 fC a cycle. The skew is read again at the detector pins, so the
* static error does not carry the mismatch of the bench's own input buffers.
alterparam thold = 8n
alterparam vhold = 1.025
alterparam skew = -20e-12
reset
tran 10p 23n 0 10p
let vhalf = v(vdd)[0]/2
let qa = -1e30
let qb = -1e30
let tpr = -1e30
let tpd = -1e30
let mpeak = -1e30
meas tran qa find v(qpump) at=12.5n
meas tran qb find v(qpump) at=22.5n
meas tran tpr when v(ref)=$&vhalf rise=1 td=12.5n
meas tran tpd when v(div)=$&vhalf rise=1 td=12.5n
meas tran mpeak max v(miss) from=7.5n to=23n
if qa < -1e29 or qb < -1e29 or tpr < -1e29 or tpd < -1e29 or mpeak < -1e29
  echo error: no pump charge at -20 ps
  set errors = 1
end
if mpeak > 0.5
  echo error: miss rose during the static run at -20 ps
  set errors = 1
end
let q = (qb - qa)*1e-12
let sk = tpd - tpr
set q_early = "$&q"
set s_early = "$&sk"

alterparam skew = 20e-12
reset
tran 10p 23n 0 10p
let vhalf = v(vdd)[0]/2
let qa = -1e30
let qb = -1e30
let tpr = -1e30
let tpd = -1e30
let tdr = -1e30
let tdf = -1e30
let mpeak = -1e30
meas tran qa find v(qpump) at=12.5n
meas tran qb find v(qpump) at=22.5n
meas tran tpr when v(ref)=$&vhalf rise=1 td=12.5n
meas tran tpd when v(div)=$&vhalf rise=1 td=12.5n
* DN follows the later edge here, so its width is the reset pulse
meas tran tdr when v(dn)=$&vhalf rise=1 td=12.5n
meas tran tdf when v(dn)=$&vhalf fall=1 td=12.5n
meas tran mpeak max v(miss) from=7.5n to=23n
if qa < -1e29 or qb < -1e29 or tpr < -1e29 or tpd < -1e29 or tdr < -1e29 or tdf < -1e29 or mpeak < -1e29
  echo error: no pump charge at +20 ps
  set errors = 1
end
if mpeak > 0.5
  echo error: miss rose during the static run at +20 ps
  set errors = 1
end
let q = (qb - qa)*1e-12
let sk = tpd - tpr
let wreset = (tdf - tdr)*1e12
set wreset = "$&wreset"
set q_late = "$&q"
set s_late = "$&sk"

* fractional-lock wander at 0.8 and 1.2 GHz, up current inside the 2-period pulse
alterparam oscon = 1
alterparam skew = 0
alterparam wander = 1
alterparam tosc = 1.25n
reset
tran 10p 55n 0 50p
let vhalf = v(vdd)[0]/2
let mpeak = -1e30
let iup = -1e30
meas tran mpeak max v(miss) from=7.5n to=55n
meas tran iup avg i(vsense) from=15.8n to=17.2n
if mpeak < -1e29 or iup < -1e29
  echo error: no miss level or up current at 0.8 GHz
  set errors = 1
end
set miss_normal = 0
if mpeak > vhalf
  set miss_normal = 1
end
set iup = "$&iup"

alterparam tosc = 0.83333n
reset
tran 10p 55n 0 50p
let vhalf = v(vdd)[0]/2
let mpeak = -1e30
meas tran mpeak max v(miss) from=7.5n to=55n
if mpeak < -1e29
  echo error: no miss level at 1.2 GHz
  set errors = 1
end
if mpeak > vhalf
  set miss_normal = 1
end

* missing fourth ref edge at 0.8 GHz, down current while DN waits
alterparam wander = 0
alterparam tosc = 1.25n
alterparam lost = 1
reset
tran 10p 45n 0 50p
let vhalf = v(vdd)[0]/2
let tref = -1e30
let tmiss = -1e30
let idn = -1e30
meas tran tref when v(ref)=$&vhalf rise=3
meas tran tmiss when v(miss)=$&vhalf rise=1
meas tran idn avg i(vsense) from=35.8n to=37.2n
if tref < -1e29 or tmiss < -1e29 or idn < -1e29
  echo error: no miss after the missing ref edge
  set errors = 1
end
let miss_lost = (tmiss - tref - 10e-9)*1e9
let icp_ua = ($iup - idn)/2*1e6
let spe_ps = ($s_early - $q_early*($s_late - $s_early)/($q_late - $q_early))*1e12
let qp_fc = $q_late*1e15
let qm_fc = $q_early*1e15

if $errors = 0
  echo static_phase_error_ps = $&spe_ps
  echo charge_p20_fc = $&qp_fc
  echo charge_m20_fc = $&qm_fc
  echo reset_pulse_ps = $wreset
  echo icp_ua = $&icp_ua
  echo dummy_error_lo_mv = $derr_lo
  echo dummy_error_hi_mv = $derr_hi
  echo miss_normal = $miss_normal
  echo miss_lost_ns = $&miss_lost
end
.endc
.end
