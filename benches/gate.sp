Clock gate and bypass switching at the pad

* ------------------------------------------------------------------------------
* gate.sp    pad pulses while the gate and bypass switch
* ------------------------------------------------------------------------------

.param fout    = 1.2e9
.param tper    = {1/fout}
.param tref    = 10n
.param swing   = 0.5
.param cml_cm  = 1.3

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
iref    ib      0       20u

* ------------------------------------------------------------------------------
* Oscillator-like CML source
* ------------------------------------------------------------------------------

* The tail current ramps up from zero, so the swing grows from rest while the
* gate is held in reset.
vdrv_p  drv_p   0       pulse(0.8 1.4 0 {tper/4} {tper/4} {tper/4} {tper})
vdrv_n  drv_n   0       pulse(1.4 0.8 0 {tper/4} {tper/4} {tper/4} {tper})
vtop    top     0       {cml_cm + swing/2}
itail   tail    0       pwl(0 0 {20*tper} {swing/2.5k})
rload_p top     osc_n   2.5k
rload_n top     osc_p   2.5k
Xsrc_p  osc_n   drv_p   tail    0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrc_n  osc_p   drv_n   tail    0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider input on the same oscillator outputs
cdiv_p  osc_p   0       15f
cdiv_n  osc_n   0       15f

* timing parameters, read back by the control block
vp_tper  p_tper  0      {tper}
vp_tref  p_tref  0      {tref}
vp_trst  p_trst  0      {t_rst}
vp_swp   p_sweep 0      {t_sweep}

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

Xconv   osc_p osc_n clk ib rst_n vdda 0           cml2cmos
Xgate   clk en gclk closed rst_n vddd 0           clk_gate
Xmux    gclk ref sel drive vddd 0                 bypass_mux
Xdrv    drive pad vddo 0                          out_driver
cpad    pad     0       1p

* miss counter clock and status inputs
Xmiss   clk 0 rst_n 0 0 vddd vddd miss_q        sky130_fd_sc_hd__dfrtp_1
Xstat   closed 0 0 vddd vddd closed_q           sky130_fd_sc_hd__buf_1

.options method=trap
.tran {tper/50} {t_end} 0 {tper/50}

.control
set num_threads=1
run
.include $ROOT/benches/measure/pad_pulses.inc
.endc

.end
