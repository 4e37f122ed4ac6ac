pump bench: phase detector, charge pump, preset buffer and loop filter
* ------------------------------------------------------------------------------
* pump.sp    static phase error, miss window and preset of the pump
* ------------------------------------------------------------------------------

.param skew   = 0        ; div lag, positive when div is late
.param wander = 0        ; scale of the div wander pattern
.param tosc   = 1.25n    ; osc period
.param lost   = 0        ; 1 drops the fourth ref edge
.param oscon  = 1        ; 0 stops osc
.param frozen = 0        ; 1 freezes the pump
.param trst   = 3n       ; rst_n rises
.param thold  = 2n       ; preset code c0 holds until then
.param tstep  = 8u       ; length of each later preset code
.param c0 = 0  c1 = 0  c2 = 0  c3 = 0  c4 = 0  c5 = 0  c6 = 0
.param vstart = 1        ; vctrl_cp at the operating point
.param tedge  = 50p
.param tfirst = 5n
.param refhi = 0  divhi = 0  oschi = 0   ; input levels at the operating point

* preset codes 0 off, 1 vwin_lo, 2 vmid, 3 vwin_hi
.func bit0(code) {code - 2*floor(code/2)}
.func bit1(code) {floor(code/2)}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Ven     en      0  {vdd}
Xbias   en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdd 0 bias_beta

* the other bias outputs into the input diodes they feed in the core
Xld_cml  ib_cml  ib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld_c2c1 ib_c2c1 ib_c2c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld_c2c2 ib_c2c2 ib_c2c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld_vco  ib_vco  ib_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim code 5, the lowest in use
Vtrim0  trim0   0  {vdd}
Vtrim1  trim1   0  0
Vtrim2  trim2   0  {vdd}
Vtrim3  trim3   0  0
Vfreeze freeze  0  {vdd*frozen}
Varm    arm     0  {vdd}
Vrst    rst_n   0  PWL(0 0 {trst} 0 {trst+100p} {vdd})

* ------------------------------------------------------------------------------
* Preset codes
* ------------------------------------------------------------------------------
Vpsel0 psel0 0 PWL(0 {vdd*bit0(c0)} {thold} {vdd*bit0(c0)}
+ {thold+1n} {vdd*bit0(c1)} {thold+tstep} {vdd*bit0(c1)}
+ {thold+tstep+1n} {vdd*bit0(c2)} {thold+2*tstep} {vdd*bit0(c2)}
+ {thold+2*tstep+1n} {vdd*bit0(c3)} {thold+3*tstep} {vdd*bit0(c3)}
+ {thold+3*tstep+1n} {vdd*bit0(c4)} {thold+4*tstep} {vdd*bit0(c4)}
+ {thold+4*tstep+1n} {vdd*bit0(c5)} {thold+5*tstep} {vdd*bit0(c5)}
+ {thold+5*tstep+1n} {vdd*bit0(c6)})
Vpsel1 psel1 0 PWL(0 {vdd*bit1(c0)} {thold} {vdd*bit1(c0)}
+ {thold+1n} {vdd*bit1(c1)} {thold+tstep} {vdd*bit1(c1)}
+ {thold+tstep+1n} {vdd*bit1(c2)} {thold+2*tstep} {vdd*bit1(c2)}
+ {thold+2*tstep+1n} {vdd*bit1(c3)} {thold+3*tstep} {vdd*bit1(c3)}
+ {thold+3*tstep+1n} {vdd*bit1(c4)} {thold+4*tstep} {vdd*bit1(c4)}
+ {thold+4*tstep+1n} {vdd*bit1(c5)} {thold+5*tstep} {vdd*bit1(c5)}
+ {thold+5*tstep+1n} {vdd*bit1(c6)})

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Vref ref_src 0 PWL(0 {vdd*refhi}
+ {tfirst+0n} 0 {tfirst+0n+tedge} {vdd} {tfirst+0n+5n} {vdd} {tfirst+0n+5n+tedge} 0
+ {tfirst+10n} 0 {tfirst+10n+tedge} {vdd} {tfirst+10n+5n} {vdd} {tfirst+10n+5n+tedge} 0
+ {tfirst+20n} 0 {tfirst+20n+tedge} {vdd} {tfirst+20n+5n} {vdd} {tfirst+20n+5n+tedge} 0
+ {tfirst+30n} 0 {tfirst+30n+tedge} {vdd*(1-lost)} {tfirst+30n+5n} {vdd*(1-lost)} {tfirst+30n+5n+tedge} 0
+ {tfirst+40n} 0 {tfirst+40n+tedge} {vdd} {tfirst+40n+5n} {vdd} {tfirst+40n+5n+tedge} 0
+ )

* div wanders by up to two osc periods, as in fractional lock
Vdiv div_src 0 PWL(0 {vdd*divhi}
+ {tfirst+0n+skew+wander*0*tosc} 0 {tfirst+0n+skew+wander*0*tosc+tedge} {vdd} {tfirst+0n+skew+wander*0*tosc+3n} {vdd} {tfirst+0n+skew+wander*0*tosc+3n+tedge} 0
+ {tfirst+10n+skew+wander*2*tosc} 0 {tfirst+10n+skew+wander*2*tosc+tedge} {vdd} {tfirst+10n+skew+wander*2*tosc+3n} {vdd} {tfirst+10n+skew+wander*2*tosc+3n+tedge} 0
+ {tfirst+20n+skew+wander*-2*tosc} 0 {tfirst+20n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n+tedge} 0
+ {tfirst+30n+skew+wander*1.5*tosc} 0 {tfirst+30n+skew+wander*1.5*tosc+tedge} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n+tedge} 0
+ {tfirst+40n+skew+wander*-2*tosc} 0 {tfirst+40n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n+tedge} 0
+ )

Vosc osc_src 0 PULSE({vdd*oschi} {vdd*oscon} 0 {tedge} {tedge} {tosc/2-tedge} {tosc})

Xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
Xbuf_div div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_1
Xinv_osc osc_src 0 0 vdd vdd osc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
Xpfd ref div arm osc up upb dn dnb miss rst_n vdd 0 pfd
Xcp  up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib_cp vmid vwin_lo vwin_hi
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

* The operating point is found with vctrl_cp at vstart and the node is free
* from the first time step, so no hold is released during a measured cycle.
.ic v(vctrl_cp)={vstart}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Raw values go to pump_raw.txt and the preset steps to preset_settle.txt.
* benches/pump_figures.py turns them into the figures.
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
echo "uncleared $uncleared" >> pump_raw.txt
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
  echo "leak $level $&il" >> pump_raw.txt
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
  echo "dummy $level $&derr" >> pump_raw.txt
end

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
echo "miss_peak 0.8 $&mpeak" >> pump_raw.txt
echo "current up $&iup" >> pump_raw.txt

alterparam tosc = 0.83333n
reset
tran 10p 55n 0 50p
let mpeak = -1e30
meas tran mpeak max v(miss) from=3.5n to=55n > /dev/null
if mpeak < -1e29
  echo error: no miss level at 1.2 GHz
  set errors = 1
end
echo "miss_peak 1.2 $&mpeak" >> pump_raw.txt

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
echo "ref_third $&tref" >> pump_raw.txt
echo "miss_rise $&tmiss" >> pump_raw.txt
echo "current dn $&idn" >> pump_raw.txt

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
echo "settle_first 1e-06" >> pump_raw.txt
echo "settle_step 8e-06" >> pump_raw.txt
echo "settle_codes 1 3 2 3 1 2" >> pump_raw.txt

echo "errors $errors" >> pump_raw.txt
.endc
.end
