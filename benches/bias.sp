bias_beta operating point and start-up from a supply step and a slow ramp
* ------------------------------------------------------------------------------
* bias.sp    bias_beta currents, references and start-up
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

* The DC values set the operating point. In the step run the enable comes
* 100 ns after the supply, as from the logic after its power-on reset, so the
* core starts from its held-off state. The ramp run raises both together.
vvdda  vdda   0 dc {vdd} pwl(0 0 1n {vdd})
vvssa  vssa   0 0
ven    en_src 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren    en_src en 1k
cw_en  en     0  5f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa bias_beta

* ------------------------------------------------------------------------------
* Consumer diodes, with ammeters
* ------------------------------------------------------------------------------

xld_cp   d_cp   d_cp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_cml  d_cml  d_cml  vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_c2c1 d_c2c1 d_c2c1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_c2c2 d_c2c2 d_c2c2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_vco  d_vco  d_vco  vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_cp    d_cp   ib_cp   0
vm_cml   d_cml  ib_cml  0
vm_c2c1  d_c2c1 ib_c2c1 0
vm_c2c2  d_c2c2 ib_c2c2 0
vm_vco   d_vco  ib_vco  0

* ------------------------------------------------------------------------------
* Reference loads, gates of the pump and comparators
* ------------------------------------------------------------------------------

xlr_mid  vssa vmid    vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr_lo   vssa vwin_lo vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr_hi   vssa vwin_hi vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let ib_cp_ua  = i(vm_cp)*1e6
let ib_vco_ua = i(vm_vco)*1e6
let vmid_v    = v(vmid)
let vwin_lo_v = v(vwin_lo)
let vwin_hi_v = v(vwin_hi)
let idd_ma    = -i(vvdda)*1e3
print ib_cp_ua ib_vco_ua vmid_v vwin_lo_v vwin_hi_v idd_ma
let vdd_v = v(vdda)
set ib_op   = "$&ib_cp_ua"
set vmid_op = "$&vmid_v"
set vdd_op  = "$&vdd_v"

* An operating point in the zero-current state leaves nothing to settle to.
if ib_cp_ua < 5
  echo "error: the operating point holds the core off ($&ib_cp_ua uA)"
end

* ------------------------------------------------------------------------------
* Start-up from a supply step, every node at zero
* ------------------------------------------------------------------------------

* Settled is the first point after which the current stays within 2 % of
* the operating point, counted from the enable edge. A core that never
* settles reports the run's length.
let nstep  = 1500
let tstep  = 2n
let tstop  = nstep*tstep
tran $&tstep $&tstop 0 $&tstep uic
let t_enable = 100n
.include $ROOT/benches/measure/startup_step.inc

* ------------------------------------------------------------------------------
* Start-up from a slow supply ramp
* ------------------------------------------------------------------------------

* The run ends 2 us after the ramp. It passes when the last point is within
* 2 % of the operating point in current and 0.5 % in vmid.
alter @vvdda[pwl] = [ 0 0 100u $vdd_op ]
alter @ven[pwl]   = [ 0 0 100u $vdd_op ]
let nramp = 2040
let tstep = 50n
let tstop = nramp*tstep
tran $&tstep $&tstop 0 $&tstep uic
.include $ROOT/benches/measure/startup_ramp.inc

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------

alter ven dc = 0
op
let ioff_ua    = -i(vvdda)*1e6
let refs       = vector(3)
let refs[0]    = v(vmid)
let refs[1]    = v(vwin_lo)
let refs[2]    = v(vwin_hi)
let vref_off_v = vecmax(refs)
print ioff_ua vref_off_v
.endc
.end
