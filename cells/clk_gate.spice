* ------------------------------------------------------------------------------
* clk_gate.spice    latch-based glitch-free clock gate
* ------------------------------------------------------------------------------

.subckt clk_gate clk en gclk closed rst_n vddd vssd

* The synchroniser and latch are built from standard-Vt devices. The kit's
* flop and latch, with their high-Vt PMOS and layout capacitance, took 0.56 ns
* from clock to output and could not flip a latch within the 0.42 ns low phase
* at 1.2 GHz at ss, -40 C and 1.71 V.

* ------------------------------------------------------------------------------
* Clock phases and reset
* ------------------------------------------------------------------------------

* cb is high while clk is low, c follows clk
XNc1    cb     clk    vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; drives seven gates of the flops and latch
XPc1    cb     clk    vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   ; twice the NMOS
XNc2    c      cb     vssd   vssd  sky130_fd_pr__nfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   ; drives seven gates of the flops and latch
XPc2    c      cb     vddd   vddd  sky130_fd_pr__pfet_01v8 w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78   ps=5.78   ; twice the NMOS
* reset, high while rst_n is low
XNr     rst    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static
XPr     rst    rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

* Two master-slave flops on the rising edge of clk. Each master holds through
* a NAND with rst_n and each slave drives its output through a NOR with rst,
* so reset clears both without a clock. The keepers are clocked off while
* their latch is open, so they are sized for a short metastable settling and
* not against the input gate.

* first flop, master
XN1t    m1     cb     en     vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; open while clk is low
XP1t    m1     c      en     vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; open while clk is low
XN1a    mb1    m1     n1a    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; data next to the output
XN1r    n1a    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static reset
XP1a    mb1    m1     vddd   vddd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; equal edges against the stack
XP1r    mb1    rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static reset pull-up
XP1k1   p1k    mb1    vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper, closes the loop while clk is high
XP1k2   m1     cb     p1k    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper clock
XN1k2   m1     c      n1k    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper clock
XN1k1   n1k    mb1    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper
* first flop, slave
XN1s    s1     c      mb1    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; open while clk is high
XP1s    s1     cb     mb1    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; open while clk is high
XP1o    p1o    rst    vddd   vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; static reset, series pull-up
XP1d    en1    s1     p1o    vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; data next to the output, twice the NMOS for the stack
XN1d    en1    s1     vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; drives the second flop's input gate
XN1o    en1    rst    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static reset
XP1j1   p1j    en1    vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper, closes the loop while clk is low
XP1j2   s1     c      p1j    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; keeper clock
XN1j2   s1     cb     n1j    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper clock
XN1j1   n1j    en1    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; keeper

* second flop, master
XN2t    m2     cb     en1    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XP2t    m2     c      en1    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XN2a    mb2    m2     n2a    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the first flop
XN2r    n2a    rst_n  vssd   vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the first flop
XP2a    mb2    m2     vddd   vddd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the first flop
XP2r    mb2    rst_n  vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as the first flop
XP2k1   p2k    mb2    vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XP2k2   m2     cb     p2k    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XN2k2   m2     c      n2k    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; as the first flop
XN2k1   n2k    mb2    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; as the first flop
* second flop, slave
XN2s    s2     c      mb2    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XP2s    s2     cb     mb2    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XP2o    p2o    rst    vddd   vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; as the first flop
XP2d    en2    s2     p2o    vddd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464  as=0.464  pd=4.78   ps=4.78   ; as the first flop
XN2d    en2    s2     vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; drives the latch's input gate
XN2o    en2    rst    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as the first flop
XP2j1   p2j    en2    vddd   vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XP2j2   s2     c      p2j    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; as the first flop
XN2j2   s2     cb     n2j    vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; as the first flop
XN2j1   n2j    en2    vssd   vssd  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88   ps=1.88   ; as the first flop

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
Cw_m1    m1     vssd  1f
Cw_mb1   mb1    vssd  1f
Cw_s1    s1     vssd  1f
Cw_en1   en1    vssd  1f
Cw_m2    m2     vssd  1f
Cw_mb2   mb2    vssd  1f
Cw_s2    s2     vssd  1f
Cw_en2   en2    vssd  1f
Cw_x     x      vssd  1f
Cw_xb    xb     vssd  1f
Cw_enl   enl    vssd  2f
Cw_clkd  clk_d  vssd  2f
Cw_gclk  gclk   vssd  3f
.ends
