Clock gate and bypass switching at the pad

* ------------------------------------------------------------------------------
* gate.sp    pad pulses while the gate and bypass switch
* ------------------------------------------------------------------------------

.param fout    = 1.2e9
.param tper    = {1/fout}
.param vc      = 1.0
.param b0 = 0  b1 = 0  b2 = 0  b3 = 0
.param tref    = 10n

* timeline, in clock periods unless marked
.param t_rst   = {24*tper}
.param t_open  = {30.37*tper}
.param t_close = {50.71*tper}
.param t_byp   = {56*tper}
.param t_back  = {t_byp + 3*tref}
.param t_open2 = {t_back + 2*tref}
.param t_clos2 = {t_open2 + 12.5*tper}
.param t_sweep = {t_clos2 + 10*tper}
.param hold    = {(5 + 1/32)*tper}
.param t_end   = {t_sweep + 32*hold + 6*tper}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vddd    vddd    0       {vdd}
vddo    vddo    0       {vdd}
ven     en_osc  0       {vdd}
vlow    low     0       0

xbias   en_osc ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda 0  bias_beta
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

* control on the pump node, through the loop filter as in the core
vset    vset    0       {vc}
xlf     vset    vctrl   0       loop_filter
cw_vctrl vctrl  0       5f

* tracking gain at its centre
xvco    vctrl vmid vmid band0 band1 band2 band3 en_osc ib_vco vco_p vco_n vdda 0  vco
cw_vco_p vco_p  0       8f
cw_vco_n vco_n  0       8f

* divider's CML cell, dividing by two, and its converter
xc0     vco_p vco_n low low c0_p c0_n mod0 ib_cml rst_n vdda 0  div23_cml
xc2c    c0_p c0_n ck1 ib_c2c1 vdda 0  cml2cmos_fast
cw_ck1  ck1     0       5f

* The ring starts from a short current kick after a balanced operating point,
* and its swing grows while the gate is held in reset.
ikick   0       vco_p   pulse(0 50u 0.2n 20p 20p 200p 1)

* timing parameters, read back by the control block
vp_tper  p_tper  0      {tper}
vp_tref  p_tref  0      {tref}
vp_trst  p_trst  0      {t_rst}
vp_swp   p_sweep 0      {t_sweep}
vp_end   p_end   0      {t_end}
vp_fout  p_fout  0      {fout}

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vrst    rst_src 0       pwl(0 0 {t_rst} 0 {t_rst+50p} {vdd})
ven_a   ena_src 0       pwl(0 0 {t_open} 0 {t_open+50p} {vdd} {t_close} {vdd} {t_close+50p} 0
+                           {t_open2} 0 {t_open2+50p} {vdd} {t_clos2} {vdd} {t_clos2+50p} 0)
ven_b   enb_src 0       pulse(0 {vdd} {t_sweep} 50p 50p {hold-50p} {2*hold} 16)
vbyp    byp_src 0       pwl(0 0 {t_byp} 0 {t_byp+50p} {vdd} {t_back} {vdd} {t_back+50p} 0)
vref    ref_src 0       pulse(0 {vdd} 1n 200p 200p 4.8n {tref})
Xbrst   rst_src 0 0 vddd vddd rst_n     sky130_fd_sc_hd__buf_1
Xbena   ena_src 0 0 vddd vddd en_a      sky130_fd_sc_hd__buf_1
Xbenb   enb_src 0 0 vddd vddd en_b      sky130_fd_sc_hd__buf_1
Xor     en_a en_b 0 0 vddd vddd en      sky130_fd_sc_hd__or2_1
Xbbyp   byp_src 0 0 vddd vddd byp       sky130_fd_sc_hd__buf_1
Xbref   ref_src 0 0 vddd vddd ref       sky130_fd_sc_hd__buf_2

* bypass select from a falling-edge reference flop, cleared by reset
Xrefn   ref 0 0 vddd vddd ref_n         sky130_fd_sc_hd__clkinv_1
Xselff  ref_n byp rst_n 0 0 vddd vddd sel sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------------------
* Output path
* ------------------------------------------------------------------------------

Xconv   vco_p vco_n clk ib_c2c2 rst_n vdda 0      cml2cmos
Xgate   clk en gclk closed rst_n vddd 0           clk_gate
Xmux    gclk ref sel drive vddd 0                 bypass_mux
Xdrv    drive pad vddo 0                          out_driver
cpad    pad     0       1p

* miss counter clock and status inputs
Xmiss   clk 0 rst_n 0 0 vddd vddd miss_q        sky130_fd_sc_hd__dfrtp_1
Xstat   closed 0 0 vddd vddd closed_q           sky130_fd_sc_hd__buf_1

.options method=trap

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
* Pad pulses
* ------------------------------------------------------------------------------

* The timeline is laid out in periods of the ring as measured.
if failed = 1
  echo "error: no band and control voltage gave $fo_s Hz"
else
  echo ring period $period_s s at band $code_s, vctrl $vc_s V
  alterparam tper = $period_s
  reset
  op
  let tend = v(p_end)
  set tend_s = "$&tend"
  setplot const
  let tstep = $period_s/50
  destroy all
  tran $&tstep $tend_s 0 $&tstep
  .include $ROOT/benches/measure/pad_pulses.inc
end
.endc

.end
