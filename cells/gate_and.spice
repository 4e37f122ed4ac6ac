* ------------------------------------------------------------------------------
* gate_and.spice    clock AND of the clock gate
* ------------------------------------------------------------------------------

.subckt gate_and clk en gclk vddd vssd

* The AND is built from devices because the kit and2 stretches the high phase
* by several percent at 1.2 GHz. Both stages are sized for equal edges.

* The flop and latch take 0.9 of a period from a clk edge to a settled en at
* ss, -40 C and 1.71 V, so en changed just after clk rose and cut the first
* and last pulse to 40 % at gclk. The AND takes clk through two inverters, so
* en always settles before its clock edge. The delay is shorter than the
* latch's own, so en never changes while the delayed clock is high.
* clock delay
XNd1    clk_b  clk    vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; same load on clk as the NAND had
XPd1    clk_b  clk    vddd   vddd  sky130_fd_pr__pfet_01v8 w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18   ps=7.18   ; same load on clk as the NAND had
XNd2    clk_d  clk_b  vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives the NAND's clock pair
XPd2    clk_d  clk_b  vddd   vddd  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; trimmed so the pad duty holds at tt and ss, -40 C
* NAND
XNa1    gclk_b clk_d  stack  vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; clk next to the output, 2 um stack for a fast fall
XNa2    stack  en     vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; static enable, as wide as the clock device
XPa1    gclk_b clk_d  vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.8   l=0.15  ad=0.812  as=0.812  pd=6.18   ps=6.18   ; 2.8 um against the 2 um stack, equal edges
XPa2    gclk_b en     vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.8   l=0.15  ad=0.812  as=0.812  pd=6.18   ps=6.18   ; static enable, matches the clock pull-up
* output inverter
XNo     gclk   gclk_b vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; drives the mux and wire, 1.5 um
XPo     gclk   gclk_b vddd   vddd  sky130_fd_pr__pfet_01v8 w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18   ps=7.18   ; 2.2 times the NMOS, equal edges into the mux

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_clkd  clk_d  vssd  2f
Cw_gclk  gclk   vssd  3f
.ends
