* ------------------------------------------------------------------------------
* cml2cmos_fast.spice    fast CML to CMOS converter of the divider
* ------------------------------------------------------------------------------

.subckt cml2cmos_fast in_p in_n out ib vdda vssa

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XPref   ib     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; reference diode, 20 uA
XPmir   nbias  ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA to the tail diode
XNdia   nbias  nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   ; long to avoid a bad model bin

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

XNtail  tail   nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6   ; 100 uA, five times the diode
XN1     dp     in_p   tail   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, short for speed
XN2     dn     in_n   tail   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, short for speed
XP1     dp     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; load diode, near 0.3 V overdrive
XP2     dn     dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; load diode, near 0.3 V overdrive

* ------------------------------------------------------------------------------
* Push-pull outputs
* ------------------------------------------------------------------------------

XP3     a      dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; pull-up, 1:1 mirror
XP4     ab     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; pull-up, 1:1 mirror
XP5     ma     dp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; feeds the NMOS mirror, 1:1
XP6     mb     dn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; feeds the NMOS mirror, 1:1
XN3     ma     ma     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror diode, half the feed
XN5     mb     mb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror diode, half the feed
* The pull-downs are 10 % wider than their diodes to make up for the extra
* mirror pole, which would otherwise leave a and ab high for longer than half
* a period.
XN4     a      ma     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98   ps=4.98   ; 10 % over its diode for the extra pole
XN6     ab     mb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98   ps=4.98   ; 10 % over its diode for the extra pole

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------

XNia    xb     a      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 2:1 for a mid-rail threshold
XPia    xb     a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2:1 for a mid-rail threshold
XNib    x      ab     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 2:1 for a mid-rail threshold
XPib    x      ab     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2:1 for a mid-rail threshold
* The keepers are weaker than the inverters, so x and xb follow the input
* pair. Under reset the CML cell holds that input, which gives the keepers
* their state.
XNka    x      xb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; keeper, half the inverter
XPka    x      xb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; keeper, half the inverter
XNkb    xb     x      vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; keeper, half the inverter
XPkb    xb     x      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; keeper, half the inverter

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

XNo     out    x      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives about 20 fF
XPo     out    x      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drives about 20 fF
XNd     xd     xb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; dummy, equal loads on x and xb
XPd     xd     xb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; dummy, equal loads on x and xb

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_dp    dp     vssa  2f
Cw_dn    dn     vssa  2f
Cw_a     a      vssa  2f
Cw_ab    ab     vssa  2f
Cw_out   out    vssa  5f
.ends cml2cmos_fast
