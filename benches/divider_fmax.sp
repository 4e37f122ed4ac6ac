divider frequency sweep
* ------------------------------------------------------------------------------
* divider_fmax.sp    highest frequency of correct divider counts
* ------------------------------------------------------------------------------

.include $ROOT/benches/divider_common.inc
.include $ROOT/cells/top/divider.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Short sequence, rising frequency until a count fails
* ------------------------------------------------------------------------------

alterparam seq = 1
set periods = ( 8 5 8 7 16 15 16 7 12 5 9 16 )
set f_pass = 0
set stop = 0
foreach f 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0 3.2 3.4 3.6 3.8 4.0
  if $stop = 0
    setplot const
    let tpv = 1e-9/$f
    let trv = 6.3*tpv
    set tp_text = "$&tpv"
    alterparam tp = $tp_text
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
      let tstop = $ta_text + 156*tpv
      tran $&tstep $&tstop 0 $&tstep
    end
    .include $ROOT/benches/measure/sweep_counts.inc
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.include $ROOT/benches/measure/sweep_fmax.inc
.endc

.end
