divider testbench
* ------------------------------------------------------------------------------
* divider.sp         count check of the multi-modulus divider
* ------------------------------------------------------------------------------

.include $ROOT/benches/divider_common.inc
.include $ROOT/cells/top/divider.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Long sequence at 1.2 GHz
* ------------------------------------------------------------------------------

* Every run starts from the operating point with reset low. A short first run
* finds the first edge after release, and the words are then placed on it.
alterparam tp = 0.8333n
alterparam seq = 0
setplot const
let tpv = 0.8333e-9
let trv = 6.3*tpv

* counts from release, as the long sequence's words place them
set moduli = ( 8 8 5 6 7 8 7 8 9 10 11 12 13 14 15 16 15 16 7 16 8 15 5 16 16
+              5 5 12 7 8 15 16 15 8 7 5 5 16 16 9 14 6 11 13 10 16 7 8 5 16 8 )

alterparam ta = 1
reset
let tstep = tpv/50
let tstop = trv + 24*tpv
tran $&tstep $&tstop 0 $&tstep
let nv = length(time)
let hi = v(div_out) gt 0.9
let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
let rises = floor(mean(up)*(nv-1) + 0.5)
set ok = 0
if rises > 0
  let t_anchor = 0
  meas tran t_anchor when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
  if t_anchor gt trv
    let ta_new = t_anchor
    set ta_text = "$&ta_new"
    set ok = 1
  end
end
if $ok = 1
  alterparam ta = $ta_text
  reset
  let tstep = tpv/50
  let tstop = $ta_text + 558*tpv
  tran $&tstep $&tstop 0 $&tstep
  .include $ROOT/benches/measure/divider_counts.inc
else
  echo error: no divider period was measured at 1.2 GHz
end
.endc

.end
