divider testbench
* ------------------------------------------------------------------------------
* divider.sp         count check of the multi-modulus divider
* ------------------------------------------------------------------------------

.param tp = 0.8333n
.param ta = 1
.param seq = 0
.param trel = {6.3*tp}
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdda     vdda   0      {vdd}
Vddd     vddd   0      {vdd}
Vdrv     vdrv   0      {vdd}
Ibcml    ib_cml 0      20u
Ibc2c    ib_c2c 0      20u

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* 0.6 V single-ended swing, 30 % edges, 300 ohm source. The clock starts
* mid-edge, so the operating point sees both sides equal, as the ring's does.
Vosp     osc_p  0      pulse({vdd-0.6} {vdd} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Vosn     osc_n  0      pulse({vdd} {vdd-0.6} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Rosp     osc_p  vco_p  300
Rosn     osc_n  vco_n  300
* output converter of the clock path on the same nodes
Xload    vco_p  vco_n  osc_load ib_c2c2 rst_n vdrv 0 cml2cmos
Ibload   ib_c2c2 0     20u
cw_p     vco_p  0      8f
cw_n     vco_n  0      8f

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* released between clock edges, after the operating point with reset low
Vrst     rst_src 0     pwl(0 0 {trel} 0 {trel+40p} {vdd})
Xbrst    rst_src 0 0 vdrv vdrv rst_n  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Modulus word
* ------------------------------------------------------------------------------

* seq = 0 runs the long sequence, seq = 1 the short one of the frequency sweep.
* Both hold 8 through reset. Each word appears half a divider period after the
* edge that ends the previous word, counted from the first edge at ta.
Vlong0  long0  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+16*tp} 0 {ta+16*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+45*tp} 0 {ta+45*tp+40e-12} {vdd}
+ {ta+53.5*tp} {vdd} {ta+53.5*tp+40e-12} 0
+ {ta+63*tp} 0 {ta+63*tp+40e-12} {vdd}
+ {ta+73.5*tp} {vdd} {ta+73.5*tp+40e-12} 0
+ {ta+85*tp} 0 {ta+85*tp+40e-12} {vdd}
+ {ta+97.5*tp} {vdd} {ta+97.5*tp+40e-12} 0
+ {ta+111*tp} 0 {ta+111*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+228.5*tp} {vdd} {ta+228.5*tp+40e-12} 0
+ {ta+255*tp} 0 {ta+255*tp+40e-12} {vdd}
+ {ta+270.5*tp} {vdd} {ta+270.5*tp+40e-12} 0
+ {ta+279*tp} 0 {ta+279*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+363.5*tp} {vdd} {ta+363.5*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+407.5*tp} {vdd} {ta+407.5*tp+40e-12} 0
+ {ta+429*tp} 0 {ta+429*tp+40e-12} {vdd}
+ {ta+449.5*tp} {vdd} {ta+449.5*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0
+ {ta+499.5*tp} 0 {ta+499.5*tp+40e-12} {vdd}
+ {ta+510*tp} {vdd} {ta+510*tp+40e-12} 0)
Vlong1  long1  0  pwl(0 0
+ {ta+10.5*tp} 0 {ta+10.5*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+53.5*tp} 0 {ta+53.5*tp+40e-12} {vdd}
+ {ta+73.5*tp} {vdd} {ta+73.5*tp+40e-12} 0
+ {ta+97.5*tp} 0 {ta+97.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+218.5*tp} {vdd} {ta+218.5*tp+40e-12} 0
+ {ta+279*tp} 0 {ta+279*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+363.5*tp} {vdd} {ta+363.5*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+407.5*tp} 0 {ta+407.5*tp+40e-12} {vdd}
+ {ta+437.5*tp} {vdd} {ta+437.5*tp+40e-12} 0
+ {ta+449.5*tp} 0 {ta+449.5*tp+40e-12} {vdd}
+ {ta+461*tp} {vdd} {ta+461*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0)
Vlong2  long2  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+73.5*tp} 0 {ta+73.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+228.5*tp} {vdd} {ta+228.5*tp+40e-12} 0
+ {ta+255*tp} 0 {ta+255*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+357.5*tp} {vdd} {ta+357.5*tp+40e-12} 0
+ {ta+368.5*tp} 0 {ta+368.5*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+407.5*tp} 0 {ta+407.5*tp+40e-12} {vdd}
+ {ta+429*tp} {vdd} {ta+429*tp+40e-12} 0
+ {ta+437.5*tp} 0 {ta+437.5*tp+40e-12} {vdd}
+ {ta+449.5*tp} {vdd} {ta+449.5*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0
+ {ta+493*tp} 0 {ta+493*tp+40e-12} {vdd}
+ {ta+499.5*tp} {vdd} {ta+499.5*tp+40e-12} 0)
Vlong3  long3  0  pwl(0 {vdd}
+ {ta+4*tp} {vdd} {ta+4*tp+40e-12} 0
+ {ta+22.5*tp} 0 {ta+22.5*tp+40e-12} {vdd}
+ {ta+30*tp} {vdd} {ta+30*tp+40e-12} 0
+ {ta+37.5*tp} 0 {ta+37.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+195*tp} 0 {ta+195*tp+40e-12} {vdd}
+ {ta+218.5*tp} {vdd} {ta+218.5*tp+40e-12} 0
+ {ta+270.5*tp} 0 {ta+270.5*tp+40e-12} {vdd}
+ {ta+279*tp} {vdd} {ta+279*tp+40e-12} 0
+ {ta+288.5*tp} 0 {ta+288.5*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+350*tp} {vdd} {ta+350*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+419*tp} {vdd} {ta+419*tp+40e-12} 0
+ {ta+429*tp} 0 {ta+429*tp+40e-12} {vdd}
+ {ta+461*tp} {vdd} {ta+461*tp+40e-12} 0
+ {ta+485.5*tp} 0 {ta+485.5*tp+40e-12} {vdd}
+ {ta+493*tp} {vdd} {ta+493*tp+40e-12} 0
+ {ta+510*tp} 0 {ta+510*tp+40e-12} {vdd})
Vlong4  long4  0  pwl(0 0
+ {ta+125.5*tp} 0 {ta+125.5*tp+40e-12} {vdd}
+ {ta+141*tp} {vdd} {ta+141*tp+40e-12} 0
+ {ta+156.5*tp} 0 {ta+156.5*tp+40e-12} {vdd}
+ {ta+172*tp} {vdd} {ta+172*tp+40e-12} 0
+ {ta+183.5*tp} 0 {ta+183.5*tp+40e-12} {vdd}
+ {ta+195*tp} {vdd} {ta+195*tp+40e-12} 0
+ {ta+228.5*tp} 0 {ta+228.5*tp+40e-12} {vdd}
+ {ta+255*tp} {vdd} {ta+255*tp+40e-12} 0
+ {ta+307.5*tp} 0 {ta+307.5*tp+40e-12} {vdd}
+ {ta+323*tp} {vdd} {ta+323*tp+40e-12} 0
+ {ta+368.5*tp} 0 {ta+368.5*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+461*tp} 0 {ta+461*tp+40e-12} {vdd}
+ {ta+474*tp} {vdd} {ta+474*tp+40e-12} 0
+ {ta+499.5*tp} 0 {ta+499.5*tp+40e-12} {vdd}
+ {ta+510*tp} {vdd} {ta+510*tp+40e-12} 0)
Vshort0  short0  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+78.5*tp} {vdd} {ta+78.5*tp+40e-12} 0
+ {ta+88*tp} 0 {ta+88*tp+40e-12} {vdd}
+ {ta+103.5*tp} {vdd} {ta+103.5*tp+40e-12} 0)
Vshort1  short1  0  pwl(0 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+78.5*tp} {vdd} {ta+78.5*tp+40e-12} 0)
Vshort2  short2  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+96.5*tp} {vdd} {ta+96.5*tp+40e-12} 0)
Vshort3  short3  0  pwl(0 {vdd}
+ {ta+4*tp} {vdd} {ta+4*tp+40e-12} 0
+ {ta+10.5*tp} 0 {ta+10.5*tp+40e-12} {vdd}
+ {ta+17*tp} {vdd} {ta+17*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+78.5*tp} 0 {ta+78.5*tp+40e-12} {vdd}
+ {ta+88*tp} {vdd} {ta+88*tp+40e-12} 0
+ {ta+96.5*tp} 0 {ta+96.5*tp+40e-12} {vdd}
+ {ta+103.5*tp} {vdd} {ta+103.5*tp+40e-12} 0)
Vshort4  short4  0  pwl(0 0
+ {ta+24.5*tp} 0 {ta+24.5*tp+40e-12} {vdd}
+ {ta+36*tp} {vdd} {ta+36*tp+40e-12} 0
+ {ta+51.5*tp} 0 {ta+51.5*tp+40e-12} {vdd}
+ {ta+67*tp} {vdd} {ta+67*tp+40e-12} 0
+ {ta+103.5*tp} 0 {ta+103.5*tp+40e-12} {vdd})

* pick a sequence, then a kit buffer for real edges
Bsel0    word0  0      v = v(long0)*(1-{seq}) + v(short0)*{seq}
Bsel1    word1  0      v = v(long1)*(1-{seq}) + v(short1)*{seq}
Bsel2    word2  0      v = v(long2)*(1-{seq}) + v(short2)*{seq}
Bsel3    word3  0      v = v(long3)*(1-{seq}) + v(short3)*{seq}
Bsel4    word4  0      v = v(long4)*(1-{seq}) + v(short4)*{seq}
Xwb0     word0  0 0 vdrv vdrv w0  sky130_fd_sc_hd__buf_1
Xwb1     word1  0 0 vdrv vdrv w1  sky130_fd_sc_hd__buf_1
Xwb2     word2  0 0 vdrv vdrv w2  sky130_fd_sc_hd__buf_1
Xwb3     word3  0 0 vdrv vdrv w3  sky130_fd_sc_hd__buf_1
Xwb4     word4  0 0 vdrv vdrv w4  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------

Xdut     vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c rst_n vdda 0 vddd 0  divider
* phase detector input
Xpfd     div_out 0 0 0 vdrv vdrv pfd_q  sky130_fd_sc_hd__dfxtp_1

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

if $main_checked > 0
  echo count_errors = $main_errors
  echo counts_checked = $main_checked
  echo idd_ma = $idd_text
else
  echo error: no divider period was measured at 1.2 GHz
end
if $f_pass > 0
  echo f_max_ghz = $f_pass
else
  echo error: no frequency of the sweep counted correctly
end
.endc

.end
