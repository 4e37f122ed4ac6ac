* ------------------------------------------------------------------------------
* cml2cmos.spice    CML to rail-to-rail CMOS converter
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ib vdda vssa

* The bias block expects a diode load here. The converter itself needs no
* bias current, so the 20 uA reference is only terminated.
* reference diode, 20 uA
XPref   ib     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* AC-coupled self-biased inverters
* ------------------------------------------------------------------------------

* Each input inverter is biased at its own threshold through a long-channel
* pseudo-resistor, so its offset is cancelled and the CML common mode does not
* matter. The time constant is near 2 ns, well below the 0.27 GHz divider rate.
* about 100 fF, five times the inverter input
XCp     in_p   gp                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCn     in_n   gn                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 2:4 for gain at 1.2 GHz
XN1p    ap     gp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP1p    ap     gp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XN1n    an     gn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP1n    an     gn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* feedback gates, several hundred kohm
XFnp    gp     vdda   ap     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42
XFpp    gp     vssa   ap     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42
XFnn    gn     vdda   an     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42
XFpn    gn     vssa   an     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Restoring stage and cross-coupled pair
* ------------------------------------------------------------------------------

* The cross-coupled pair is as strong as the inverters that drive it. It keeps
* bp and bn complementary, so each output edge is set by whichever side switches
* first and the offsets of the two sides average out. A stronger pair stops
* some mismatch samples from flipping at all.
* second inverters, 1:2
XN2p    bp     ap     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP2p    bp     ap     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN2n    bn     an     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP2n    bn     an     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* cross-coupled pair, equal to the drivers
XNxp    bp     bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPxp    bp     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNxn    bn     bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPxn    bn     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* The third inverters are N-heavy on purpose. Their low threshold moves the
* output duty cycle to 50 % at tt, because bp and bn cross below mid-rail.
* N-heavy, centres the duty cycle
XN3p    cp     bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XP3p    cp     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN3n    cn     bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XP3n    cn     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* drives about 20 fF
XNo     out    cp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPo     out    cp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* dummy so that cp and cn see equal loads
XNd     od     cn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPd     od     cn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_bp    bp     vssa  2f
Cw_bn    bn     vssa  2f
Cw_out   out    vssa  5f
Cw_od    od     vssa  20f
.ends
