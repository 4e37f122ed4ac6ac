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
* Restoring stage
* ------------------------------------------------------------------------------

* restoring inverters, 1:2
XN2p    bp     ap     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP2p    bp     ap     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN2n    bn     an     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XP2n    bn     an     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* The pair is as strong as the inverters that drive it, so each edge of bp and
* bn is set by the mean of both slicers and their offsets average out.
* cross-coupled pair, equal to the drivers
XNyp    bp     bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPyp    bp     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNyn    bn     bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPyn    bn     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Rising-edge pulses
* ------------------------------------------------------------------------------

* Only the rising edges of bp and bn are used. The CML source rises through
* its load resistor and falls through its tail, and the slicers meet the two
* with different shapes and thresholds at each corner. Both output edges
* come from the same kind of edge, so the duty cycle stays at half a period.
* pulse width, three gate delays
XNd1p   d1p    bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd1p   d1p    bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNd2p   d2p    d1p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd2p   d2p    d1p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNd3p   d3p    d2p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd3p   d3p    d2p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNd1n   d1n    bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd1n   d1n    bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNd2n   d2n    d1n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd2n   d2n    d1n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
XNd3n   d3n    d2n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XPd3n   d3n    d2n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
* pulse NANDs, edge input next to the output
XNe1p   sp     bp     stp    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNe2p   stp    d3p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPe1p   sp     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18
XPe2p   sp     d3p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18
XNe1n   sn     bn     stn    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNe2n   stn    d3n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPe1n   sn     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18
XPe2n   sn     d3n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------

* set from in_p, reset from in_n, pulse input next to the output
XNq1    q      sp     qs     vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNq2    qs     qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPq1    q      sp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPq2    q      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNr1    qb     sn     rs     vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XNr2    rs     q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPr1    qb     sn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XPr2    qb     q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------------------
* Complementary readout
* ------------------------------------------------------------------------------

* Each latch node rises straight from its own pulse but falls one NAND delay
* later through the other node. The cross-coupled pair, as strong as the
* inverters that drive it, switches u and v where q and qb cross, so both
* output edges carry the same share of that delay.
* readout inverters
XNu     u      q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPu     u      q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNv     v      qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPv     v      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* cross-coupled pair, equal to the readout
XNxu    u      v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPxu    u      v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNxv    v      u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPxv    v      u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* drives about 20 fF, P trimmed to centre the pad duty cycle
XNo     out    u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPo     out    u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=3.8   l=0.15  ad=1.102  as=1.102  pd=8.18   ps=8.18
* dummy so that u and v see equal loads
XNd     od     v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPd     od     v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_bp    bp     vssa  2f
Cw_bn    bn     vssa  2f
Cw_q     q      vssa  2f
Cw_qb    qb     vssa  2f
Cw_out   out    vssa  5f
Cw_od    od     vssa  5f
.ends
