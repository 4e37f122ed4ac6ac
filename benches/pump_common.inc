* ------------------------------------------------------------------------------
* pump_common.inc    detector, pump, filter and sources of the pump benches
* ------------------------------------------------------------------------------

.option klu

.param skew   = 0        ; div lag, positive when div is late
.param wander = 0        ; scale of the div wander pattern
.param tosc   = 1.25n    ; osc period
.param lost   = 0        ; 1 drops the fourth ref edge
.param oscon  = 1        ; 0 stops osc
.param frozen = 0        ; 1 freezes the pump
.param trst   = 3n       ; rst_n rises
.param thold  = 2n       ; preset code c0 holds until then
.param tstep  = 8u       ; length of each later preset code
.param c0 = 0  c1 = 0  c2 = 0  c3 = 0  c4 = 0  c5 = 0  c6 = 0
.param vstart = 1        ; vctrl_cp at the operating point
.param tedge  = 50p
.param tfirst = 5n
.param refhi = 0  divhi = 0  oschi = 0   ; input levels at the operating point

* preset codes 0 off, 1 vwin_lo, 2 vmid, 3 vwin_hi
.func bit0(code) {code - 2*floor(code/2)}
.func bit1(code) {floor(code/2)}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Ven     en      0  {vdd}
Xbias   en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdd 0 bias_beta

* the other bias outputs into the input diodes they feed in the core
Xld_cml  ib_cml  ib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld_c2c1 ib_c2c1 ib_c2c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld_c2c2 ib_c2c2 ib_c2c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld_vco  ib_vco  ib_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim code 5, the lowest in use
Vtrim0  trim0   0  {vdd}
Vtrim1  trim1   0  0
Vtrim2  trim2   0  {vdd}
Vtrim3  trim3   0  0
Vfreeze freeze  0  {vdd*frozen}
Varm    arm     0  {vdd}
Vrst    rst_n   0  PWL(0 0 {trst} 0 {trst+100p} {vdd})

* ------------------------------------------------------------------------------
* Preset codes
* ------------------------------------------------------------------------------
Vpsel0 psel0 0 PWL(0 {vdd*bit0(c0)} {thold} {vdd*bit0(c0)}
+ {thold+1n} {vdd*bit0(c1)} {thold+tstep} {vdd*bit0(c1)}
+ {thold+tstep+1n} {vdd*bit0(c2)} {thold+2*tstep} {vdd*bit0(c2)}
+ {thold+2*tstep+1n} {vdd*bit0(c3)} {thold+3*tstep} {vdd*bit0(c3)}
+ {thold+3*tstep+1n} {vdd*bit0(c4)} {thold+4*tstep} {vdd*bit0(c4)}
+ {thold+4*tstep+1n} {vdd*bit0(c5)} {thold+5*tstep} {vdd*bit0(c5)}
+ {thold+5*tstep+1n} {vdd*bit0(c6)})
Vpsel1 psel1 0 PWL(0 {vdd*bit1(c0)} {thold} {vdd*bit1(c0)}
+ {thold+1n} {vdd*bit1(c1)} {thold+tstep} {vdd*bit1(c1)}
+ {thold+tstep+1n} {vdd*bit1(c2)} {thold+2*tstep} {vdd*bit1(c2)}
+ {thold+2*tstep+1n} {vdd*bit1(c3)} {thold+3*tstep} {vdd*bit1(c3)}
+ {thold+3*tstep+1n} {vdd*bit1(c4)} {thold+4*tstep} {vdd*bit1(c4)}
+ {thold+4*tstep+1n} {vdd*bit1(c5)} {thold+5*tstep} {vdd*bit1(c5)}
+ {thold+5*tstep+1n} {vdd*bit1(c6)})

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Vref ref_src 0 PWL(0 {vdd*refhi}
+ {tfirst+0n} 0 {tfirst+0n+tedge} {vdd} {tfirst+0n+5n} {vdd} {tfirst+0n+5n+tedge} 0
+ {tfirst+10n} 0 {tfirst+10n+tedge} {vdd} {tfirst+10n+5n} {vdd} {tfirst+10n+5n+tedge} 0
+ {tfirst+20n} 0 {tfirst+20n+tedge} {vdd} {tfirst+20n+5n} {vdd} {tfirst+20n+5n+tedge} 0
+ {tfirst+30n} 0 {tfirst+30n+tedge} {vdd*(1-lost)} {tfirst+30n+5n} {vdd*(1-lost)} {tfirst+30n+5n+tedge} 0
+ {tfirst+40n} 0 {tfirst+40n+tedge} {vdd} {tfirst+40n+5n} {vdd} {tfirst+40n+5n+tedge} 0
+ )

* div wanders by up to two osc periods, as in fractional lock
Vdiv div_src 0 PWL(0 {vdd*divhi}
+ {tfirst+0n+skew+wander*0*tosc} 0 {tfirst+0n+skew+wander*0*tosc+tedge} {vdd} {tfirst+0n+skew+wander*0*tosc+3n} {vdd} {tfirst+0n+skew+wander*0*tosc+3n+tedge} 0
+ {tfirst+10n+skew+wander*2*tosc} 0 {tfirst+10n+skew+wander*2*tosc+tedge} {vdd} {tfirst+10n+skew+wander*2*tosc+3n} {vdd} {tfirst+10n+skew+wander*2*tosc+3n+tedge} 0
+ {tfirst+20n+skew+wander*-2*tosc} 0 {tfirst+20n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n} {vdd} {tfirst+20n+skew+wander*-2*tosc+3n+tedge} 0
+ {tfirst+30n+skew+wander*1.5*tosc} 0 {tfirst+30n+skew+wander*1.5*tosc+tedge} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n} {vdd} {tfirst+30n+skew+wander*1.5*tosc+3n+tedge} 0
+ {tfirst+40n+skew+wander*-2*tosc} 0 {tfirst+40n+skew+wander*-2*tosc+tedge} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n} {vdd} {tfirst+40n+skew+wander*-2*tosc+3n+tedge} 0
+ )

Vosc osc_src 0 PULSE({vdd*oschi} {vdd*oscon} 0 {tedge} {tedge} {tosc/2-tedge} {tosc})

Xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
Xbuf_div div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_1
Xinv_osc osc_src 0 0 vdd vdd osc sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
Xpfd ref div arm osc up upb dn dnb miss rst_n vdd 0 pfd
Xcp  up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib_cp vmid vwin_lo vwin_hi
+    vcp vlo vhi vdd 0 cp
Vsense vcp vctrl_cp 0
Fcharge 0 qpump Vsense 1
Ccharge qpump 0 1p
Rcharge qpump 0 1e12
.ic v(qpump)=0
Xlf  vctrl_cp vctrl 0 loop_filter

* oscillator gate load and flag loads
XCvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xld_lo vlo 0 0 vdd vdd vlo_n sky130_fd_sc_hd__inv_1
Xld_hi vhi 0 0 vdd vdd vhi_n sky130_fd_sc_hd__inv_1

* The operating point is found with vctrl_cp at vstart and the node is free
* from the first time step, so no hold is released during a measured cycle.
.ic v(vctrl_cp)={vstart}
