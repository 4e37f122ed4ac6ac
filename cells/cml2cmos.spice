* ------------------------------------------------------------------------------
* cml2cmos.spice    CML to rail-to-rail CMOS converter
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ib vdda vssa

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode, 20 uA
XPref   ib     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
* 20 uA to the tail diode
XPmir   nbias  ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
* long to avoid a bad model bin
XNdia   nbias  nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* 100 uA, five times the diode
XNtail  tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
* input pair, offset sets duty
XN1     dp     in_p   tail   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XN2     dn     in_n   tail   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* load diodes, near 0.3 V overdrive
XP1     dp     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XP2     dn     dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Push-pull outputs
* ------------------------------------------------------------------------------

* pull-ups, 1:1 mirrors
XP3     a      dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XP4     ab     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* feeds of the NMOS mirrors
XP5     ma     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XP6     mb     dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XN3     ma     ma     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN5     mb     mb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* The pull-downs are 10 % wider than their diodes to make up for the extra
* mirror pole, which would otherwise leave a and ab high for longer than half
* a period.
XN4     a      ma     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98   ps=4.98
XN6     ab     mb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98   ps=4.98

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------

* 2:1 for a mid-rail threshold
XNia    xb     a      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPia    xb     a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNib    x      ab     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPib    x      ab     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* keepers, half size, hold x and xb complementary
XNka    x      xb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XPka    x      xb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XNkb    xb     x      vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XPkb    xb     x      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* drives about 20 fF
XNo     out    x      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPo     out    x      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* dummy so that x and xb see equal loads
XNd     xd     xb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPd     xd     xb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_dp    dp     vssa  2f
Cw_dn    dn     vssa  2f
Cw_a     a      vssa  2f
Cw_ab    ab     vssa  2f
Cw_out   out    vssa  5f
.ends
