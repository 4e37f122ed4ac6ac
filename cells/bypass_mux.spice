* ------------------------------------------------------------------------------
* bypass_mux.spice    bypass select between loop and reference clock
* ------------------------------------------------------------------------------

.subckt bypass_mux pll ref sel out vddd vssd

* sel changes only while the gate is closed, so a plain NAND-NAND mux will do.
* It is built from devices to keep both clock edges equally fast.

* select inverter
XNs     sel_b  sel    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static, minimum
XPs     sel_b  sel    vddd   vddd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static, minimum
* loop clock branch, clock next to the output
XNp1    pll_b  pll    stp    vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; clock input next to the output, 2:2 for equal edges in the stack
XNp2    stp    sel_b  vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; static select, as wide as the clock device
XPp1    pll_b  pll    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2 um against the 2 um stack, equal edges
XPp2    pll_b  sel_b  vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; static select, matches the clock pull-up
* reference branch
XNr1    ref_b  ref    str    vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; same as the loop branch, equal loads on both inputs
XNr2    str    sel    vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; same as the loop branch
XPr1    ref_b  ref    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; same as the loop branch
XPr2    ref_b  sel    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; same as the loop branch
* output NAND
XNo1    out    pll_b  sto    vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2 um stack drives the driver input and wire
XNo2    sto    ref_b  vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2 um stack drives the driver input and wire
XPo1    out    pll_b  vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2 um, one pull-up on per clock edge
XPo2    out    ref_b  vddd   vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2 um, one pull-up on per clock edge

Cw_out   out    vssd  3f
.ends
