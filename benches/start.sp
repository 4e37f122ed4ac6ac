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

* Every latch must sit in one state: CML pairs at least 0.3 V apart, CMOS
* nodes within a fifth of the supply from a rail.
op
let vd = v(vdda)
let unset = 0

* CML latches of the first cell
if abs(v(xdut.xc0.x) - v(xdut.xc0.xb)) < 0.3
  let unset = unset + 1
  echo unset latch xc0.x
end
if abs(v(xdut.c0_p) - v(xdut.c0_n)) < 0.3
  let unset = unset + 1
  echo unset latch c0_p
end
if abs(v(xdut.xc0.u) - v(xdut.xc0.ub)) < 0.3
  let unset = unset + 1
  echo unset latch xc0.u
end
if abs(v(xdut.xc0.f) - v(xdut.xc0.fb)) < 0.3
  let unset = unset + 1
  echo unset latch xc0.f
end
if abs(v(xdut.xc0.y) - v(xdut.xc0.yb)) < 0.3
  let unset = unset + 1
  echo unset latch xc0.y
end
if abs(v(xdut.xc0.m) - v(xdut.xc0.mb)) < 0.3
  let unset = unset + 1
  echo unset latch xc0.m
end

* TSPC cells, register, converters
if abs(v(xdut.ck1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ck1
end
if abs(v(xdut.mod1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.mod1
end
if abs(v(xdut.ck2)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ck2
end
if abs(v(xdut.mod2)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.mod2
end
if abs(v(xdut.ck3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ck3
end
if abs(v(xdut.mod3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.mod3
end
if abs(v(xdut.ck4)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ck4
end
if abs(v(xdut.xc1.a_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc1.a_x3
end
if abs(v(xdut.xc2.a_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc2.a_x3
end
if abs(v(xdut.xc3.a_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc3.a_x3
end
if abs(v(xdut.xc1.m_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc1.m_x3
end
if abs(v(xdut.xc2.m_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc2.m_x3
end
if abs(v(xdut.xc3.m_x3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc3.m_x3
end
if abs(v(xdut.p0)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.p0
end
if abs(v(xdut.p1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.p1
end
if abs(v(xdut.p2)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.p2
end
if abs(v(xdut.p3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.p3
end
if abs(v(xdut.ext2)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ext2
end
if abs(v(xdut.ext3)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.ext3
end
if abs(v(xdut.xret.r0_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r0_m1
end
if abs(v(xdut.xret.r1_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r1_m1
end
if abs(v(xdut.xret.r2_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r2_m1
end
if abs(v(xdut.xret.r3_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r3_m1
end
if abs(v(xdut.xret.r4_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r4_m1
end
if abs(v(xdut.xret.r5_m1)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xret.r5_m1
end
if abs(v(xdut.xc2c.x)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc2c.x
end
if abs(v(xdut.xc2c.xb)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xdut.xc2c.xb
end
if abs(v(xconv.bp)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.bp
end
if abs(v(xconv.bn)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.bn
end
if abs(v(xconv.q)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.q
end
if abs(v(xconv.qb)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.qb
end
if abs(v(xconv.u)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.u
end
if abs(v(xconv.v)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node xconv.v
end
if abs(v(osc)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node osc
end
if abs(v(div_out)/vd - 0.5) < 0.3
  let unset = unset + 1
  echo unset node div_out
end
echo "op_unset_nodes = $&unset"

* ------------------------------------------------------------------------------
* Counts after release
* ------------------------------------------------------------------------------

* The first count runs from the first oscillator edge after release. mod1
* rises on a ck1 edge, and ck1 follows an oscillator edge by less than a
* period, so the first count is the index of that oscillator edge.
setplot const
let tpv = 0.8333e-9
let trv = 6.3*tpv
tran 16.666p 35n 0 16.666p
let nv = length(time)
let hi = v(div_out) gt 0.9
let up = (hi[1,nv-1] gt hi[0,nv-2]) and (time[1,nv-1] gt trv)
let rises = floor(mean(up)*(nv-1) + 0.5)
let errors = 0
if rises < 3
  let errors = 3
  echo only $&rises divider edges after release
else
  meas tran t1 when v(div_out)=0.9 rise=1 td=$&trv > /dev/null
  meas tran t2 when v(div_out)=0.9 rise=2 td=$&trv > /dev/null
  meas tran t3 when v(div_out)=0.9 rise=3 td=$&trv > /dev/null
  let hi1 = v(xdut.ck1) gt 0.9
  let up1 = (hi1[1,nv-1] gt hi1[0,nv-2]) and (time[1,nv-1] gt trv) and (time[1,nv-1] lt t1)
  let n1 = floor(mean(up1)*(nv-1) + 0.5)
  let first = 0
  if n1 > 0
    meas tran t_ck1 when v(xdut.ck1)=0.9 rise=$&n1 td=$&trv > /dev/null
    let first = floor((t_ck1 - tpv*ceil(trv/tpv))/tpv) + 1
  end
  let second = floor((t2 - t1)/tpv + 0.5)
  let third = floor((t3 - t2)/tpv + 0.5)
  echo counts after release: $&first $&second $&third
  if first ne 11
    let errors = errors + 1
  end
  if second ne 11
    let errors = errors + 1
  end
  if third ne 11
    let errors = errors + 1
  end
end
echo "restart_count_errors = $&errors"
.endc

.end
