vco band and control sweep
* ----------------------------------------------------------------------------
* vco.sp    oscillator range, band overlap, gain and supply current
* ----------------------------------------------------------------------------

.option method=trap
.param vc={0.569*vdd} b0=0 b1=0 b2=0 b3=0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdda     vdda      0        {vdd}
Vload    vload     0        {vdd}
Ven      en        0        {vdd}

* bias cell as in the core. The loads run from their own supply at the same
* level, so idd_ma holds the oscillator and the bias cell.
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

Xdut vctrl band0 band1 band2 band3 en ib vco_p vco_n vdda 0 vco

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

* ring start-up kick, released after the operating point
.ic v(xdut.ring1_p)=1.7 v(xdut.ring1_n)=1.0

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

* settle 10 cycles, then measure 24
let settle = 10
let count = 24
let fmap = unitvec(48)
let imap = unitvec(48)
let amap = unitvec(48)
let failures = 0

* first run is sized for the fastest band
let fguess = 6e9
let flow = 0.8e9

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
    reset

    * 50 steps a cycle at the last frequency, length by cycle count
    let tstep = 1/(50*fguess)
    let tstop = (settle + count + 4)/flow
    tran $&tstep $&tstop

    .include $ROOT/benches/measure/vco_point.inc
    let point = point + 1
  end

  * next band starts from this band's top point
  if fmap[3*code] > 0
    let fguess = fmap[3*code]
    let flow = 0.7*fmap[3*code]
  end
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.include $ROOT/benches/measure/vco_figures.inc
.endc

.end
