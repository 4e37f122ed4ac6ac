Divider and converter start from reset

* ------------------------------------------------------------------------------
* start.sp    operating point under reset and the first counts after release
* ------------------------------------------------------------------------------

.param tp   = 0.8333n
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
Ibout    ib_out 0      20u

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* 0.6 V swing, 30 % edges, 300 ohm source, starting mid-edge, so the
* operating point sees both sides equal, as the ring's does
Vosp     osc_p  0      pulse({vdd-0.6} {vdd} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Vosn     osc_n  0      pulse({vdd} {vdd-0.6} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Rosp     osc_p  vco_p  300
Rosn     osc_n  vco_n  300
cw_p     vco_p  0      8f
cw_n     vco_n  0      8f

* ------------------------------------------------------------------------------
* Reset and word
* ------------------------------------------------------------------------------

Vrst     rst_src 0     pwl(0 0 {trel} 0 {trel+40p} {vdd})
Xbrst    rst_src 0 0 vdrv vdrv rst_n  sky130_fd_sc_hd__buf_1

* modulus 11 holds through the run
Vw0      w0     0      {vdd}
Vw1      w1     0      {vdd}
Vw2      w2     0      0
Vw3      w3     0      {vdd}
Vw4      w4     0      0

* ------------------------------------------------------------------------------
* Divider and output converter
* ------------------------------------------------------------------------------

Xdut     vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c rst_n vdda 0 vddd 0  divider
Xconv    vco_p vco_n osc ib_out rst_n vdda 0  cml2cmos
Xpfd     div_out 0 0 0 vdrv vdrv pfd_q  sky130_fd_sc_hd__dfxtp_1
cw_osc   osc    0      8f

.include $ROOT/cells/top/divider.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point with reset low
* ------------------------------------------------------------------------------

* Every latch must sit in one state.
op

* CML latches of the first cell, as true and complement sides
set cml_pos = ( xdut.xc0.x xdut.c0_p xdut.xc0.u xdut.xc0.f xdut.xc0.y
+               xdut.xc0.m )
set cml_neg = ( xdut.xc0.xb xdut.c0_n xdut.xc0.ub xdut.xc0.fb xdut.xc0.yb
+               xdut.xc0.mb )

* TSPC cells, register, converters
set cmos_nodes = ( xdut.ck1 xdut.mod1 xdut.ck2 xdut.mod2 xdut.ck3 xdut.mod3
+                  xdut.ck4 xdut.xc1.a_x3 xdut.xc2.a_x3 xdut.xc3.a_x3
+                  xdut.xc1.m_x3 xdut.xc2.m_x3 xdut.xc3.m_x3 xdut.p0 xdut.p1
+                  xdut.p2 xdut.p3 xdut.ext2 xdut.ext3 xdut.xret.r0_m1
+                  xdut.xret.r1_m1 xdut.xret.r2_m1 xdut.xret.r3_m1
+                  xdut.xret.r4_m1 xdut.xret.r5_m1 xdut.xc2c.x xdut.xc2c.xb
+                  xconv.sp xconv.sn xconv.q xconv.qb xconv.u xconv.v osc
+                  div_out )
.include $ROOT/benches/measure/reset_state.inc

* ------------------------------------------------------------------------------
* Counts after release
* ------------------------------------------------------------------------------

setplot const
let tpv = 0.8333e-9
let trv = 6.3*tpv
let modulus = 11
tran 16.666p 35n 0 16.666p
.include $ROOT/benches/measure/restart_counts.inc
.endc

.end
