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

xvco    vctrl vmid vmid band0 band1 band2 band3 en ib_vco vco_p vco_n vdda 0  vco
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

* Plain Newton never reaches this deck's operating point, so noopiter starts
* every one on gmin stepping at once.
.options method=trap klu noopiter

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Band and control voltage for fout
* ------------------------------------------------------------------------------

* Every trial ends before reset is released.
op
let fo_v  = v(p_fout)
let vlo_v = v(vwin_lo)
let vhi_v = v(vwin_hi)
let vmd_v = v(vmid)
set fo    = "$&fo_v"
set vlo_s = "$&vlo_v"
set vhi_s = "$&vhi_v"
set vmd_s = "$&vmd_v"
setplot const
let fo  = $fo
let vlo = $vlo_s
let vhi = $vhi_s
let vmd = $vmd_s
.include $ROOT/benches/measure/band_search.inc

* ------------------------------------------------------------------------------
* Duty cycle at the pad
* ------------------------------------------------------------------------------

if failed = 1
  echo "error: no band and control voltage gave $fo Hz"
else
  * The ring's start and the converter's coupling capacitors have settled
  * 16 periods in, and a mean over 16 cycles from there stays within 0.04
  * points of one over 24.
  set duty_cycles = 16
  alterparam vc = $vc_s
  let trel = 6/$fo
  set trel_s = "$&trel"
  alterparam trst = $trel_s
  reset
  let tstep = 1/(50*$fo)
  let tstop = 35/$fo
  tran $&tstep $&tstop 0 $&tstep

  .include $ROOT/benches/measure/duty.inc
end
.endc

.end
