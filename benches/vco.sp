vco band and control sweep
* ----------------------------------------------------------------------------
* vco.sp    oscillator range, band overlap, gain, swing and power
* ----------------------------------------------------------------------------

.option method=trap klu
.param vc={0.569*vdd} b0=0 b1=0 b2=0 b3=0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdda     vdda      0        {vdd}
Vosc     vosc      0        {vdd}
Vload    vload     0        {vdd}
Ven      en        0        {vdd}

* Bias cell as in the core. The oscillator and the loads run from their own
* supplies at the same level, so power_mw is the oscillator's alone and
* idd_ma holds the oscillator and the bias cell.
xbias    en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda 0 bias_beta
vm_vco   ib_vco    ib        0
XMl_cp   ib_cp     ib_cp     vload     vload sky130_fd_pr__pfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMr_mid  0         vmid      0         0    sky130_fd_pr__nfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMr_lo   0         vwin_lo   0         0    sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMr_hi   0         vwin_hi   0         0    sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58

* resets released before the first counted cycle
Vrst     rst_n     0        pwl(0 0 2n 0 2.05n {vdd})
Vlow     low       0        0

* band bits are static levels
Vb0      band0     0        {b0*vdd}
Vb1      band1     0        {b1*vdd}
Vb2      band2     0        {b2*vdd}
Vb3      band3     0        {b3*vdd}

* control through the filter output impedance (R3, C3), set to the ladder's
* taps at this supply
Vset     vset      0        {vc}
Rfilt    vset      vctrl    8k
Cfilt    vctrl     0        0.8p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

* trk tied to vmid, where the tracking gain is one
Xdut vctrl vmid vmid band0 band1 band2 band3 en ib vco_p vco_n vosc 0 vco

* ----------------------------------------------------------------------------
* Loads as in the core
* ----------------------------------------------------------------------------

* divider's first cell in divide-by-2 and its fast converter
xc0      vco_p     vco_n     low       low  c0_p c0_n mod0 ib_cml rst_n vload 0 div23_cml
xc2c     c0_p      c0_n      ck1       ib_c2c1   vload     0         cml2cmos_fast

* output path's converter
xosc     vco_p     vco_n     osc       ib_c2c2   rst_n     vload     0         cml2cmos

* wire loads of the core and the divider
cw_vco_p vco_p     0         8f
cw_vco_n vco_n     0         8f
cw_mod0  mod0      0         1f
cw_ck1   ck1       0         5f
cw_osc   osc       0         8f

* Ring started on its orbit at the third stage's rising crossing. The sweep
* sets icm and ia from the replica's low level before each run.
.param icm=1 ia=0.2
.ic v(xdut.ring1_p)={icm+ia} v(xdut.ring1_n)={icm-ia} v(xdut.ring2_p)={icm-ia}
+ v(xdut.ring2_n)={icm+ia} v(vco_p)={icm} v(vco_n)={icm}

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

* window from the ladder, kept in variables across plots
op
let wlo = v(vwin_lo)
let wmid = v(vmid)
let whi = v(vwin_hi)
let ib_ua = -i(vm_vco)*1e6
set wlo = "$&wlo"
set wmid = "$&wmid"
set whi = "$&whi"
echo "vwin_lo_v = $wlo"
echo "vmid_v = $wmid"
echo "vwin_hi_v = $whi"
echo "ib_vco_ua = $&ib_ua"
if whi - wlo < 0.3 or ib_ua < 5
  echo "error: ladder window or bias current out of range"
end
setplot const
let vpoints = vector(3)
let vpoints[0] = $whi
let vpoints[1] = $wmid
let vpoints[2] = $wlo
let window = vpoints[0] - vpoints[2]

* Started on its orbit, the ring comes within 0.1 % of its final frequency
* after at most 16 rises, the most at band 0. Every point settles
* for 29 rises scaled by its frequency over band 0's top, at least 8, which
* leaves every measured point half as many again, and then counts 8 (even,
* so the divide-by-2 load is in the same phase at both ends).
let settle_top = 29
let settle_least = 8
let count = 8
let fmap = unitvec(48)
let imap = unitvec(48)
let amap = unitvec(48)
let pmap = unitvec(48)
let rmap = unitvec(48)
let failures = 0

* run sizing, the first point from guesses that a short run corrects
let fhigh = 3.5e9
let flow = 2e9
let ftop = 0
let settle = settle_top
let rlast = 0
let rises = 0
let attempt = 0
let again = 0
let slot = 0
let fnow = 0
let fpredict = 0

let code = 0
while code < 16
  let x0 = code - 2*floor(code/2)
  let x1 = floor(code/2) - 2*floor(code/4)
  let x2 = floor(code/4) - 2*floor(code/8)
  let x3 = floor(code/8)
  alterparam b0 = $&x0
  alterparam b1 = $&x1
  alterparam b2 = $&x2
  alterparam b3 = $&x3
  let point = 0
  while point < 3
    let vnow = vpoints[point]
    alterparam vc = $&vnow
    let slot = 3*code + point

    * expected frequency from this band's last point and the previous band
    if slot > 0
      if point = 0
        let fhigh = fmap[slot - 3]
        let flow = 0.8*fmap[slot - 3]
      else
        let fpredict = 0.86*fmap[slot - 1]
        if code > 0
          let fpredict = fmap[slot - 1]*fmap[slot - 3]/fmap[slot - 4]
        end
        let fhigh = 1.04*fpredict
        let flow = 0.95*fpredict
      end
    end

    let attempt = 0
    let again = 1
    while again > 0
      let attempt = attempt + 1
      let again = 0
      let settle = settle_top
      if ftop > 0
        let settle = ceil(settle_top*fhigh/ftop)
      end
      if settle < settle_least
        let settle = settle_least
      end
      let rlast = settle + count

      * 50 steps a cycle at the upper estimate, length by cycle count at the lower
      let tstep = 1/(50*fhigh)
      let tstop = (rlast + 1)/flow
      reset
      destroy all

      * orbit from the replica's swing at this point
      op
      let replica_swing = v(vdda) - v(xdut.load_bias)
      let icm = v(xdut.load_bias) + 0.4*replica_swing
      let ia = 0.18*replica_swing
      alterparam icm = $&icm
      alterparam ia = $&ia
      reset
      destroy all
      tran $&tstep $&tstop

      * a run too short for the count is run again, longer
      let vd = v(vco_p) - v(vco_n)
      let nv = length(time)
      let above = vd gt 0
      let rising = above[1,nv-1] gt above[0,nv-2]
      let rises = floor(mean(rising)*(nv-1) + 0.5)
      if rises < rlast and rises > 2 and attempt < 4
        let flow = 0.9*rises/tstop
        let again = 1
      else
        .include $ROOT/benches/measure/vco_point.inc

        * a point faster than the estimate had fewer than 50 steps a cycle
        let fnow = fmap[slot]
        if fnow > fhigh and attempt < 4
          let fhigh = 1.02*fnow
          let flow = 0.95*fnow
          let again = 1
        end
      end
    end
    if slot = 0
      let ftop = fmap[0]
    end
    let point = point + 1
  end
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.include $ROOT/benches/measure/vco_figures.inc
.endc

.end
