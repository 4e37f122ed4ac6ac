divider testbench
* ------------------------------------------------------------------------------
* divider.sp         count check of the multi-modulus divider
* ------------------------------------------------------------------------------

.include $ROOT/benches/measure/divider_words.inc
.include $ROOT/cells/top/divider.spice

.param fout = 1.2e9
.param vc   = 1.0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The ring, its bias cell and the output converter have their own supplies,
* so idd_ma holds the divider alone.
Vdda     vdda    0       {vdd}
Vddd     vddd    0       {vdd}
Vdrv     vdrv    0       {vdd}
Vring    vring   0       {vdd}
Ven      en      0       {vdd}

xbias    en ib_cp ib_cml ib_c2c ib_c2c2 ib_vco vmid vwin_lo vwin_hi vring 0  bias_beta
* the pump's reference diode
XPcp     ib_cp   ib_cp   vring   vring  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Oscillator with its loads in the core
* ------------------------------------------------------------------------------

* band bits are static levels
Vb0      band0   0       {b0*vdd}
Vb1      band1   0       {b1*vdd}
Vb2      band2   0       {b2*vdd}
Vb3      band3   0       {b3*vdd}

* control on the pump node, through the loop filter as in the core
Vset     vset    0       {vc}
xlf      vset    vctrl   0       loop_filter
cw_vctrl vctrl   0       5f

* tracking gain at its centre
xvco     vctrl vmid vmid band0 band1 band2 band3 en ib_vco vco_p vco_n vring 0  vco

* output converter of the clock path on the same nodes
Xload    vco_p   vco_n   osc_load ib_c2c2 rst_n vdrv 0  cml2cmos
cw_p     vco_p   0       8f
cw_n     vco_n   0       8f

* The ring starts from a short current kick after a balanced operating point.
ikick    0       vco_p   pulse(0 50u 0.2n 20p 20p 200p 1)

* fout, read back by the control block
vp_fout  p_fout  0       {fout}

* Plain Newton never reaches this deck's operating point, so noopiter starts
* every one on gmin stepping at once.
.option noopiter

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Band and control voltage for fout
* ------------------------------------------------------------------------------

* The divider stays in reset through every trial.
alterparam seq = 0
alterparam ta = 1
alterparam trel = 1
op
let fo_v  = v(p_fout)
let vlo_v = v(vwin_lo)
let vhi_v = v(vwin_hi)
let vmd_v = v(vmid)
set fo_s  = "$&fo_v"
set vlo_s = "$&vlo_v"
set vhi_s = "$&vhi_v"
set vmd_s = "$&vmd_v"
setplot const
let fo  = $fo_s
let vlo = $vlo_s
let vhi = $vhi_s
let vmd = $vmd_s
.include $ROOT/benches/measure/band_search.inc

* ------------------------------------------------------------------------------
* Release, period and first edge
* ------------------------------------------------------------------------------

* Reset is released 0.3 period after a ring edge, and the period is measured
* over 16 periods after release, with the divider running. Every run starts
* from the same operating point, so the ring keeps its phase from run to run.
set ok = 0
if failed = 1
  echo "error: no band and control voltage gave $fo_s Hz"
else
  reset
  setplot const
  let tstep = $period_s/50
  let tstop = 12*$period_s
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(vco_p) - v(vco_n)
  let t_ring = 0
  meas tran t_ring when vd=0 rise=8 > /dev/null
  if t_ring > 0
    let t_rel = t_ring + 0.3*$period_s
    set trel_s = "$&t_rel"
    set ok = 1
  end
end

if $ok = 1
  set ok = 0
  alterparam trel = $trel_s
  reset
  setplot const
  let tstop = $trel_s + 24*$period_s
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(vco_p) - v(vco_n)
  let t_a = 0
  let t_b = 0
  meas tran t_a when vd=0 rise=4 td=$trel_s > /dev/null
  meas tran t_b when vd=0 rise=20 td=$trel_s > /dev/null
  let t_anchor = 0
  meas tran t_anchor when v(div_out)=0.9 rise=1 td=$trel_s > /dev/null
  if (t_a > 0) and (t_b > t_a) and (t_anchor > $trel_s)
    let tp_new = (t_b - t_a)/16
    set tp_text = "$&tp_new"
    let ta_new = t_anchor
    set ta_text = "$&ta_new"
    set ok = 1
  end
end

* ------------------------------------------------------------------------------
* Long sequence
* ------------------------------------------------------------------------------

* counts from release, as the long sequence's words place them
set moduli = ( 8 8 5 6 7 8 7 8 9 10 11 12 13 14 15 16 15 16 7 16 8 15 5 16 16
+              5 5 12 7 8 15 16 15 8 7 5 5 16 16 9 14 6 11 13 10 16 7 8 5 16 8 )

if $ok = 1
  echo ring period $tp_text s at band $code_s, vctrl $vc_s V
  alterparam tp = $tp_text
  alterparam ta = $ta_text
  reset
  setplot const
  let tpv = $tp_text
  let trv = $trel_s
  let tstep = tpv/50
  let tstop = $ta_text + 558*tpv
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(vco_p) - v(vco_n)
  let t_first = 0
  meas tran t_first when vd=0 rise=1 td=$trel_s > /dev/null
  if t_first > $trel_s
    set osc_first = "$&t_first"
    .include $ROOT/benches/measure/divider_counts.inc
  else
    echo error: no ring edge after release
  end
else
  echo "error: no divider period was measured at $fo_s Hz"
end
.endc

.end
