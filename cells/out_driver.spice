* ------------------------------------------------------------------------------
* out_driver.spice    tapered clock driver into the pad
* ------------------------------------------------------------------------------

.subckt out_driver in pad vddo vsso

* ------------------------------------------------------------------------------
* Taper
* ------------------------------------------------------------------------------

* fanout near 4 per stage
* first stage, light load on the mux
XN1     d1     in     vsso   vsso  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18  ; first stage, light load on the mux
XP1     d1     in     vddo   vddo  sky130_fd_pr__pfet_01v8 w=1.8   l=0.15  ad=0.522  as=0.522  pd=4.18   ps=4.18  ; P about 2.2x N for equal edges
XN2     d2     d1     vsso   vsso  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58  ; taper about 3.5
XP2     d2     d1     vddo   vddo  sky130_fd_pr__pfet_01v8 w=6.6   l=0.15  ad=1.91   as=1.91   pd=13.8   ps=13.8  ; P about 2.2x N
XN3     d3     d2     vsso   vsso  sky130_fd_pr__nfet_01v8 w=9     l=0.15  ad=2.61   as=2.61   pd=18.6   ps=18.6  ; taper about 3
XP3     d3     d2     vddo   vddo  sky130_fd_pr__pfet_01v8 w=24    l=0.15  ad=6.96   as=6.96   pd=48.6   ps=48.6  ; P 2.7x N, evens the last stage's edges
* last stage, P widened until the pad duty centred at tt
XN4     pad    d3     vsso   vsso  sky130_fd_pr__nfet_01v8 w=36    l=0.15  ad=10.4   as=10.4   pd=72.6   ps=72.6  ; 1 pF pad at 1.2 GHz
XP4     pad    d3     vddo   vddo  sky130_fd_pr__pfet_01v8 w=100   l=0.15  ad=29     as=29     pd=201    ps=201  ; P 2.8x N, widened until the pad duty centred at tt

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_d2    d2     vsso  3f
Cw_d3    d3     vsso  10f
.ends
