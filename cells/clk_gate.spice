* ------------------------------------------------------------------------------
* clk_gate.spice    latch-based glitch-free clock gate
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Synchroniser flop
* ------------------------------------------------------------------------------

* Master-slave flop on the rising edge of clk, from the gate's phases. The
* master holds through a NAND with rst_n and the slave drives q through a NOR
* with rst, so reset clears it without a clock. The keepers are clocked off
* while their latch is open, so they are sized for a short metastable settling
* and not against the input gate.
.subckt gate_flop d q cb c rst rst_n vddd vssd

* master, open while clk is low
XNmt    m      cb     d      vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; input gate
XPmt    m      c      d      vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; input gate
XNma    mb     m      nma    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; data next to the output
XNmr    nma    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static reset
XPma    mb     m      vddd   vddd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; equal edges against the stack
XPmr    mb     rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static reset pull-up
XPmk1   pmk    mb     vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper, closes the loop while clk is high
XPmk2   m      cb     pmk    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper clock
XNmk2   m      c      nmk    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper clock
XNmk1   nmk    mb     vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper

* slave, open while clk is high
XNst    s      c      mb     vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; input gate
XPst    s      cb     mb     vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; input gate
XPso    pso    rst    vddd   vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; static reset, series pull-up
XPsd    q      s      pso    vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; data next to the output, twice the NMOS for the stack
XNsd    q      s      vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; drives the next input gate
XNso    q      rst    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static reset
XPsk1   psk    q      vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper, closes the loop while clk is low
XPsk2   s      c      psk    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper clock
XNsk2   s      cb     nsk    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper clock
XNsk1   nsk    q      vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper

Cw_m     m      vssd  1f
Cw_mb    mb     vssd  1f
Cw_s     s      vssd  1f
.ends

.subckt clk_gate clk en gclk closed rst_n vddd vssd

* The synchroniser and latch are built from standard-Vt devices. At ss, -40 C
* and 1.71 V the kit's flop, with its high-Vt PMOS and layout capacitance, took
* 0.56 ns from clock to output, and the kit's latch could not flip within the
* 0.42 ns low phase of a 1.2 GHz clock.

* ------------------------------------------------------------------------------
* Clock phases and reset
* ------------------------------------------------------------------------------

* cb is high while clk is low, c follows clk
XNc1    cb     clk    vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; drives ten gates of the flops and latch
XPc1    cb     clk    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   ; twice the NMOS
XNc2    c      cb     vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; drives ten gates of the flops and latch
XPc2    c      cb     vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   ; twice the NMOS
* reset, high while rst_n is low
XNr     rst    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static
XPr     rst    rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

Xsync1  en     en1    cb     c      rst    rst_n  vddd   vssd   gate_flop
Xsync2  en1    en2    cb     c      rst    rst_n  vddd   vssd   gate_flop

* ------------------------------------------------------------------------------
* Enable latch
* ------------------------------------------------------------------------------

* Open while clk is low, so enl moves only while the AND's clock is low.
XNlt    x      cb     en2    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; on first as the latch opens
XPlt    x      c      en2    vddd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; passes the high level
XNla    xb     x      nla    vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; data next to the output
XNlr    nla    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; static reset, as wide as the data device
XPla    xb     x      vddd   vddd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; equal edges against the 1.3 um stack
XPlr    xb     rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static reset pull-up
XPlk1   plk    xb     vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeper, holds only
XPlk2   x      cb     plk    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeper clock
XNlk2   x      c      nlk    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeper clock
XNlk1   nlk    xb     vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeper, holds only
* output
XNlq    enl    xb     vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; drives the AND's enable pair and the status inverter
XPlq    enl    xb     vddd   vddd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; twice the NMOS
* status
XNst    closed enl    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, status only
XPst    closed enl    vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; minimum, status only

* ------------------------------------------------------------------------------
* Gate
* ------------------------------------------------------------------------------

* The AND is built from devices because the kit and2 stretches the high phase
* by several percent at 1.2 GHz. Both stages are sized for equal edges. It
* takes clk through two inverters, so enl settles before its clock edge, and
* the latch's path from clk to enl is longer than the two, so enl never
* moves while the delayed clock is high.
* clock delay
XNd1    clk_b  clk    vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; fast, sets the AND's clock edge
XPd1    clk_b  clk    vddd   vddd  sky130_fd_pr__pfet_01v8 w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18   ps=7.18   ; 2.2 times the NMOS
XNd2    clk_d  clk_b  vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives the NAND's clock pair
XPd2    clk_d  clk_b  vddd   vddd  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; trimmed so the pad duty holds at tt and ss, -40 C
* NAND
XNa1    gclk_b clk_d  stack  vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; clk next to the output, 2 um stack for a fast fall
XNa2    stack  enl    vssd   vssd  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; static enable, as wide as the clock device
XPa1    gclk_b clk_d  vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.8   l=0.15  ad=0.812  as=0.812  pd=6.18   ps=6.18   ; 2.8 um against the 2 um stack, equal edges
XPa2    gclk_b enl    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.8   l=0.15  ad=0.812  as=0.812  pd=6.18   ps=6.18   ; static enable, matches the clock pull-up
* output inverter
XNo     gclk   gclk_b vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; drives the mux and wire, 1.5 um
XPo     gclk   gclk_b vddd   vddd  sky130_fd_pr__pfet_01v8 w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18   ps=7.18   ; 2.2 times the NMOS, equal edges into the mux

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* The phases run along both flops and the latch, about 60 um of metal 1.
Cw_clk   clk    vssd  3f
Cw_cb    cb     vssd  3f
Cw_c     c      vssd  3f
Cw_rst   rst    vssd  1f
Cw_en1   en1    vssd  1f
Cw_en2   en2    vssd  1f
Cw_x     x      vssd  1f
Cw_xb    xb     vssd  1f
Cw_enl   enl    vssd  2f
Cw_clkd  clk_d  vssd  2f
Cw_gclk  gclk   vssd  3f
.ends
