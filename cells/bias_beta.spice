* ------------------------------------------------------------------------------
* bias_beta.spice    beta-multiplier bias with start-up and references
* ------------------------------------------------------------------------------

.subckt bias_beta en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi
+ vdda vssa

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* minimum inverter, PMOS twice as wide
Xmen_n   en_b    en     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
Xmen_p   en_b    en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* Core, 10 uA a branch
* ------------------------------------------------------------------------------

* unit diode, long for mirror accuracy
Xmn1     vbn     vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4          ad=2.32    as=2.32    pd=16.58  ps=16.58
* K = 4 sets the gate-source step
Xmn2     vbp     vbn    nsrc   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=4  ad=2.32    as=2.32    pd=16.58  ps=16.58
* 10 uA from the step across it
Xrs      nsrc    vssa    vssa        sky130_fd_pr__res_high_po w=1     l=24.9
* unit PMOS mirror, wide for drain headroom on Xmn2
Xmp3     vbn     vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58
Xmp4     vbp     vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58
* filters core noise off the outputs
Xcbn     vbn     vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_vbn   vbn     vssa   8f
cw_vbp   vbp     vssa   3f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Sense is held low by a weak pull-down while the core carries no current,
* and the kick device then feeds the NMOS diode. Once running, the sense
* copy of the core current lifts sense to vdda and turns the kick off.

* unit copy of the core current
Xmsense  sense   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58
* weak pull-down, 1 to 4 uA
Xmsl1    sense   en     sl1    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42
Xmsl2    sl1     en     sl2    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42
Xmsl3    sl2     en     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* kick, small to keep its leakage low
Xmkick   vbn     sense  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=1          ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* keeps the kick off while disabled
Xmshold  sense   en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Shut-down
* ------------------------------------------------------------------------------

* grounds the NMOS gates
Xmoffn   vbn     en_b   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* lifts the PMOS gates
Xmoffp   vbp     en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Current outputs, 20 uA sinks
* ------------------------------------------------------------------------------

* two units each
Xmo_cp   ib_cp   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58
Xmo_cml  ib_cml  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58
Xmo_c2c1 ib_c2c1 vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58
Xmo_c2c2 ib_c2c2 vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58
Xmo_vco  ib_vco  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Reference ladder, 5 uA
* ------------------------------------------------------------------------------

* The taps are ratiometric to vdda and fall to vssa through the ladder when
* the switch opens.

* switch, about 4 mV drop
Xmlad    ltop    en_b   vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16    as=1.16    pd=8.58   ps=8.58
* 0.55 V, trimmed for the switch
Xrl4     ltop    vwin_hi vssa        sky130_fd_pr__res_high_po w=0.35  l=108.5
* 0.225 V each
Xrl3     vwin_hi vmid    vssa        sky130_fd_pr__res_high_po w=0.35  l=44.2
Xrl2     vmid    vwin_lo vssa        sky130_fd_pr__res_high_po w=0.35  l=44.2
* 0.8 V
Xrl1     vwin_lo vssa    vssa        sky130_fd_pr__res_high_po w=0.35  l=159.5
* supply filters, a few MHz
Xcmid    vmid    vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xclo     vwin_lo vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xchi     vwin_hi vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends bias_beta
