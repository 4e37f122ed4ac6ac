* ------------------------------------------------------------------------------
* bias_beta.spice    beta-multiplier bias with start-up and references
* ------------------------------------------------------------------------------

.subckt bias_beta en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi
+ vdda vssa

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* enable inverter
Xmen_n   en_b    en     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; minimum, static load only
Xmen_p   en_b    en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436  as=0.2436  pd=2.26   ps=2.26   ; twice the NMOS for equal edges

* ------------------------------------------------------------------------------
* Core, 10 uA a branch
* ------------------------------------------------------------------------------

* beta multiplier
Xmn1     vbn     vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4          ad=2.32    as=2.32    pd=16.58  ps=16.58  ; unit diode, long for mirror accuracy
Xmn2     vbp     vbn    nsrc   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=4  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; K = 4 sets the gate-source step
Xrs      nsrc    vssa    vssa        sky130_fd_pr__res_high_po w=1     l=24.9 ; 10 uA from the step across it
Xmp3     vbn     vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58  ; unit mirror, wide for headroom on Xmn2
Xmp4     vbp     vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58  ; unit mirror diode, L = 2 for matching
Xcbn     vbn     vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF filters core noise off the outputs
cw_vbn   vbn     vssa   8f
cw_vbp   vbp     vssa   3f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Sense is held low by a weak pull-down while the core carries no current,
* and the kick device then feeds the NMOS diode. Once running, the sense
* copy of the core current lifts sense to vdda and turns the kick off.

Xmsense  sense   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=16    l=2          ad=4.64    as=4.64    pd=32.58  ps=32.58  ; unit copy, outweighs the pull-down
Xmsl1    sense   en     sl1    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; weak pull-down, 1 to 4 uA over three
Xmsl2    sl1     en     sl2    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; weak pull-down
Xmsl3    sl2     en     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=8          ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; weak pull-down
Xmkick   vbn     sense  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=1          ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; kick, small to keep its leakage low
Xmshold  sense   en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; minimum, keeps the kick off while disabled

* ------------------------------------------------------------------------------
* Shut-down
* ------------------------------------------------------------------------------

Xmoffn   vbn     en_b   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; minimum, grounds the NMOS gates
Xmoffp   vbp     en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42   ; minimum, lifts the PMOS gates

* ------------------------------------------------------------------------------
* Current outputs, 20 uA sinks
* ------------------------------------------------------------------------------

Xmo_cp   ib_cp   vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; two units, 20 uA
Xmo_cml  ib_cml  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; two units, 20 uA
Xmo_c2c1 ib_c2c1 vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; two units, 20 uA
Xmo_c2c2 ib_c2c2 vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; two units, 20 uA
Xmo_vco  ib_vco  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=8     l=4     m=2  ad=2.32    as=2.32    pd=16.58  ps=16.58  ; two units, 20 uA

* ------------------------------------------------------------------------------
* Reference ladder, 5 uA
* ------------------------------------------------------------------------------

* The taps are ratiometric to vdda and fall to vssa through the ladder when
* the switch opens.

Xmlad    ltop    en_b   vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16    as=1.16    pd=8.58   ps=8.58   ; switch, about 4 mV drop
Xrl4     ltop    vwin_hi vssa        sky130_fd_pr__res_high_po w=0.35  l=108.5 ; 0.55 V, trimmed for the switch
Xrl3     vwin_hi vmid    vssa        sky130_fd_pr__res_high_po w=0.35  l=44.2 ; 0.225 V
Xrl2     vmid    vwin_lo vssa        sky130_fd_pr__res_high_po w=0.35  l=44.2 ; 0.225 V
Xrl1     vwin_lo vssa    vssa        sky130_fd_pr__res_high_po w=0.35  l=159.5 ; 0.8 V
Xcmid    vmid    vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; supply filter, a few MHz
Xclo     vwin_lo vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; supply filter
Xchi     vwin_hi vssa                sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; supply filter

.ends bias_beta
