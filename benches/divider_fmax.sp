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
      let nv = length(time)
      let hi = v(div_out) gt 0.9
      let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
      let rises = floor(mean(up)*(nv-1) + 0.5)
      meas tran t_edge when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
      let t_last = t_edge
      let k = 1
      let errors = 0
      let checked = 0
      foreach m 8 5 8 7 16 15 16 7 12 5 9 16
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
      set run_errors = 12
      set run_checked = 0
    end
    if $run_checked > 0
      if $run_errors = 0
        set f_pass = $f
      else
        set stop = 1
      end
    else
      set stop = 1
    end
    echo sweep $f GHz: $run_errors errors in $run_checked periods
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $f_pass > 0
  echo f_max_ghz = $f_pass
else
  echo error: no frequency of the sweep counted correctly
end
.endc

.end
