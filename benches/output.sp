Output path duty cycle and driver current

* ------------------------------------------------------------------------------
* output.sp    duty cycle at the pad and driver current
* ------------------------------------------------------------------------------

.param fout    = 1.2e9
.param tper    = {1/fout}
.param swing   = 0.5
.param cml_cm  = 1.3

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

* The pair switches fully, so its resistor loads set the swing and the edges.
* The drive starts mid-edge, with both outputs at the common mode, because the
* converter's coupling capacitors would otherwise take most of the run to
* settle from an unbalanced operating point.
vdrv_p  drv_p   0       pulse(0.8 1.4 {-tper/8} {tper/4} {tper/4} {tper/4} {tper})
vdrv_n  drv_n   0       pulse(1.4 0.8 {-tper/8} {tper/4} {tper/4} {tper/4} {tper})
vtop    top     0       {cml_cm + swing/2}
itail   tail    0       {swing/2.5k}
rload_p top     osc_n   2.5k
rload_n top     osc_p   2.5k
Xsrc_p  osc_n   drv_p   tail    0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrc_n  osc_p   drv_n   tail    0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider input on the same oscillator outputs
cdiv_p  osc_p   0       15f
cdiv_n  osc_n   0       15f

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vrst    rst_src 0       pulse(0 {vdd} {4*tper} 50p 50p 1 2)
ven     en_src  0       {vdd}
vsel    sel_src 0       0
vref    ref_src 0       pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Xbrst   rst_src 0 0 vddd vddd rst_n     sky130_fd_sc_hd__buf_1
Xben    en_src  0 0 vddd vddd en        sky130_fd_sc_hd__buf_1
Xbsel   sel_src 0 0 vddd vddd sel       sky130_fd_sc_hd__buf_1
Xbref   ref_src 0 0 vddd vddd ref       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Output path
* ------------------------------------------------------------------------------

Xconv   osc_p osc_n clk ib vdda 0                 cml2cmos
Xgate   clk en rst_n gclk closed vddd 0           clk_gate
Xmux    gclk ref sel drive vddd 0                 bypass_mux
Xdrv    drive pad vddo 0                          out_driver
cpad    pad     0       1p

.options method=trap
.tran {tper/50} {52*tper} 0 {tper/50}

.control
set num_threads=1
run

* measured window, counted in pad cycles after the gate opens
let first  = 21
let count  = 24
let vmid   = 0.5*v(vddo)[0]

let high   = 0
let failed = 0
let t0     = -1
let t1     = -1
let k      = 0
while k < count
  let cycle = first + k
  let tr = -1
  let tf = -1
  meas tran tr when v(pad)=$&vmid rise=$&cycle
  if tr < 0
    let failed = 1
    break
  end
  meas tran tf when v(pad)=$&vmid fall=1 td=$&tr
  if tf < 0
    let failed = 1
    break
  end
  if k = 0
    let t0 = tr
  end
  let high = high + tf - tr
  let k = k + 1
end

if failed = 0
  let cycle = first + count
  meas tran t1 when v(pad)=$&vmid rise=$&cycle
  if t1 < 0
    let failed = 1
  end
end

if failed = 0
  let iavg = 0
  meas tran iavg avg i(vddo) from=$&t0 to=$&t1
  let duty_cycle_pct = 100*high/(t1 - t0)
  let idd_ma = -1000*iavg
  echo "duty_cycle_pct = $&duty_cycle_pct"
  echo "idd_ma = $&idd_ma"
else
  echo "error: the pad did not toggle through the measured window"
end
.endc

.end
