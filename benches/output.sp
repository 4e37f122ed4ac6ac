Output path duty cycle from the oscillator

* ------------------------------------------------------------------------------
* output.sp    pad duty cycle and driver current, driven by the oscillator
* ------------------------------------------------------------------------------

.param fout    = 1.2e9
.param vc      = 1.0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0
.param trst    = 1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vddd    vddd    0       {vdd}
vddo    vddo    0       {vdd}
ven     en      0       {vdd}
vlow    low     0       0

xbias   en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda 0  bias_beta
* the pump's reference diode
XPcp    ib_cp   ib_cp   vdda    vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Oscillator with its loads in the core
* ------------------------------------------------------------------------------

* band bits are static levels
vb0     band0   0       {b0*vdd}
vb1     band1   0       {b1*vdd}
vb2     band2   0       {b2*vdd}
vb3     band3   0       {b3*vdd}

* The control voltage is set on the pump node and reaches the oscillator
* through the loop filter, as in the core.
vset    vset    0       {vc}
xlf     vset    vctrl   0       loop_filter
cw_vctrl vctrl  0       5f

xvco    vctrl band0 band1 band2 band3 en ib_vco vco_p vco_n vdda 0  vco
cw_vco_p vco_p  0       8f
cw_vco_n vco_n  0       8f

* divider's CML cell, dividing by two, and its converter
xc0     vco_p vco_n low low c0_p c0_n mod0 ib_cml rst_n vdda 0  div23_cml
xc2c    c0_p c0_n ck1 ib_c2c1 vdda 0  cml2cmos_fast
cw_ck1  ck1     0       5f

* The ring starts from a short current kick after a balanced operating point.
* An .ic kick would leave the ring latched at the operating point and charge
* the converter's coupling capacitors 1 V apart, which takes 20 ns to drain.
ikick   0       xvco.ring1_p  pulse(0 50u 0.2n 20p 20p 200p 1)

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vrst    rst_src 0       pwl(0 0 {trst} 0 {trst+50p} {vdd})
vsel    sel_src 0       0
vref    ref_src 0       pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Xbrst   rst_src 0 0 vddd vddd rst_n     sky130_fd_sc_hd__buf_1
Xbsel   sel_src 0 0 vddd vddd sel       sky130_fd_sc_hd__buf_1
Xbref   ref_src 0 0 vddd vddd ref       sky130_fd_sc_hd__buf_2

* fout, read back by the control block
vp_fout p_fout  0       {fout}

* ------------------------------------------------------------------------------
* Output path
* ------------------------------------------------------------------------------

Xconv   vco_p vco_n osc ib_c2c2 rst_n vdda 0      cml2cmos
Xgate   osc en gclk closed rst_n vddd 0           clk_gate
Xmux    gclk ref sel drive vddd 0                 bypass_mux
Xdrv    drive pad vddo 0                          out_driver
cpad    pad     0       1p

* the detector's oscillator input
XPdet   osc_b   osc     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNdet   osc_b   osc     0       0     sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* core wire loads
cw_osc  osc     0       8f
cw_gclk gclk    0       4f
cw_mux  drive   0       6f

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point with reset low
* ------------------------------------------------------------------------------

op
let fo_v  = v(p_fout)
let vlo_v = v(vwin_lo)
let vhi_v = v(vwin_hi)
let vmd_v = v(vmid)
set fo    = "$&fo_v"
set vlo   = "$&vlo_v"
set vhi   = "$&vhi_v"
set vmd   = "$&vmd_v"

* ------------------------------------------------------------------------------
* Band and control voltage for fout
* ------------------------------------------------------------------------------

* Each trial runs the oscillator with the output path in reset and counts 4
* periods after 5. The band is found at vmid, assuming the frequency falls
* as the code rises. Each trial predicts from the band spacing measured so far
* the code at which the frequency crosses fout, until two adjacent codes
* bracket it, which is the pair that a bisection finds. The control voltage
* is then found by the secant rule on log frequency, until the error is under
* 0.3 %. The search state lives in the const plot.
*
* The first trial runs long enough to count down to 0.6 fout. Later trials
* run first for 0.85 fout and again at the full length only when that was too
* short. The counted periods lie inside the shorter run, and the waveform up
* to its end is the one the longer run computes, so the length only sets the
* CPU time.
setplot const
let fo     = $fo
let lo     = -1
let hi     = 16
let flo    = -1
let fhi    = -1
* band 0 at vmid at tt, only to choose the first code
let fband0 = 1.4e9
let code   = floor(ln(fband0/fo)/0.1)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let kband  = 0.1
let cprev  = -1
let fband  = 0
let vcs    = $vmd
let stage  = 0
let fprev  = 0
let vprev  = 0
let trials = 0
let failed = 0
let fnow   = 0
while stage < 2
  let x0 = code - 2*floor(code/2)
  let x1 = floor(code/2) - 2*floor(code/4)
  let x2 = floor(code/4) - 2*floor(code/8)
  let x3 = floor(code/8)
  alterparam b0 = $&x0
  alterparam b1 = $&x1
  alterparam b2 = $&x2
  alterparam b3 = $&x3
  set vc_s = "$&vcs"
  alterparam vc = $vc_s
  alterparam trst = 1
  let span = 0.85
  if trials = 0
    let span = 0.6
  end
  let runs = 0
  while runs < 2
    reset
    let tstep = 1/(50*fo)
    let tstop = 11/(span*fo)
    destroy all
    tran $&tstep $&tstop 0 $&tstep
    .include $ROOT/benches/measure/trial_frequency.inc
    set fn = "$&f_run"
    setplot const
    let fnow = $fn
    let runs = runs + 1
    if fnow > 0 or span < 0.7
      let runs = 2
    end
    let span = 0.6
  end
  let trials = trials + 1
  echo trial $&trials: band $&code vctrl $&vcs V, $&fnow Hz

  if stage = 0
    if fnow >= fo
      let lo = code
      let flo = fnow
    else
      let hi = code
      let fhi = fnow
    end
    if hi - lo > 1
      * next code from the crossing predicted by the band spacing
      let cnext = floor((lo + hi)/2)
      if fnow > 0
        if fband > 0
          let kband = ln(fband/fnow)/(code - cprev)
          if kband < 0.03
            let kband = 0.03
          end
          if kband > 0.3
            let kband = 0.3
          end
        end
        let cnext = floor(code + ln(fnow/fo)/kband)
      end
      if cnext <= lo
        let cnext = lo + 1
      end
      if cnext >= hi
        let cnext = hi - 1
      end
      let cprev = code
      let fband = fnow
      let code = cnext
    else
      if lo < 0
        * band 0 too slow at vmid, so tune it
        let code = 0
        let fprev = fhi
      else
        if hi > 15
          * band 15 too fast at vmid, so tune it
          let code = 15
          let fprev = flo
        else
          * keep the band that needs the smaller move of vctrl
          if ln(flo/fo) <= ln(fo/fhi)
            let code = lo
            let fprev = flo
          else
            let code = hi
            let fprev = fhi
          end
        end
      end
      let vprev = vcs
      let vcs = vcs + ln(fo/fprev)/0.6
      let stage = 1
    end
  else
    if fnow <= 0
      let stage = 2
      let failed = 1
    else
      let err = ln(fnow/fo)
      if abs(err) < 0.003
        let stage = 2
      else
        let kv = (ln(fnow) - ln(fprev))/(vcs - vprev)
        if kv < 0.1
          let kv = 0.1
        end
        let vn = vcs - err/kv
        if vn < $vlo - 0.15
          let vn = $vlo - 0.15
        end
        if vn > $vhi + 0.15
          let vn = $vhi + 0.15
        end
        let fprev = fnow
        let vprev = vcs
        let vcs = vn
      end
    end
  end
  if trials >= 14
    if stage < 2
      let stage = 2
      let failed = 1
    end
  end
end
set code_s = "$&code"
set vc_s = "$&vcs"

* ------------------------------------------------------------------------------
* Duty cycle at the pad
* ------------------------------------------------------------------------------

if failed = 1
  echo "error: no band and control voltage gave $fo Hz"
else
  alterparam vc = $vc_s
  let trel = 6/$fo
  set trel_s = "$&trel"
  alterparam trst = $trel_s
  reset
  let tstep = 1/(50*$fo)
  let tstop = 42/$fo
  tran $&tstep $&tstop 0 $&tstep

  .include $ROOT/benches/measure/duty.inc
end
.endc

.end
