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
  meas tran t_anchor when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
  let ta_new = t_anchor
  set ta_text = "$&ta_new"
  set ok = 1
end
if $ok = 1
  alterparam ta = $ta_text
  reset
  let tstep = tpv/50
  let tstop = $ta_text + 558*tpv
  tran $&tstep $&tstop 0 $&tstep
  let nv = length(time)
  let hi = v(div_out) gt 0.9
  let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
  let rises = floor(mean(up)*(nv-1) + 0.5)
  meas tran t_edge when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
  let t_last = t_edge
  let k = 1
  let errors = 0
  let checked = 0

  * The first count runs from release. mod1 rises on a ck1 edge, and ck1
  * follows an oscillator edge by less than a period, so the count is the
  * index of that oscillator edge after release.
  let hi1 = v(xdut.ck1) gt 0.9
  let up1 = (hi1[1,nv-1] gt hi1[0,nv-2]) and (time[1,nv-1] gt trv) and (time[1,nv-1] lt t_edge)
  let n1 = floor(mean(up1)*(nv-1) + 0.5)
  let first = 0
  if n1 > 0
    meas tran t_ck1 when v(xdut.ck1)=0.9 rise=$&n1 td=$&trv > /dev/null
    let t_osc = tpv*ceil(trv/tpv)
    let first = floor((t_ck1 - t_osc)/tpv) + 1
  end
  if first ne 8
    let errors = errors + 1
    echo first period after release counted $&first, expected 8
  end
  let checked = checked + 1

  foreach m 8 5 6 7 8 7 8 9 10 11 12 13 14 15 16 15 16 7 16 8 15 5 16 16 5 5 12 7 8 15 16 15 8 7 5 5 16 16 9 14 6 11 13 10 16 7 8 5 16 8
    let k = k + 1
    if k <= rises
      meas tran t_edge when v(div_out)=0.9 rise=$&k td=$&trv > /dev/null
      let count = floor((t_edge - t_last)/tpv + 0.5)
      if count ne $m
        let errors = errors + 1
        echo period $&k counted $&count, expected $m
      end
      let checked = checked + 1
      let t_last = t_edge
    else
      let errors = errors + 1
    end
  end
  set run_errors = "$&errors"
  set run_checked = "$&checked"
else
  set run_errors = 51
  set run_checked = 0
end
set main_errors = $run_errors
set main_checked = $run_checked
if $run_checked > 0
  meas tran i_a avg i(Vdda) from=$ta_text to=$&t_last > /dev/null
  meas tran i_d avg i(Vddd) from=$ta_text to=$&t_last > /dev/null
  let idd = -1000*(i_a + i_d)
  set idd_text = "$&idd"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $main_checked > 0
  echo count_errors = $main_errors
  echo counts_checked = $main_checked
  echo idd_ma = $idd_text
else
  echo error: no divider period was measured at 1.2 GHz
end
.endc

.end
