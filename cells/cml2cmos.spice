* ------------------------------------------------------------------------------
* cml2cmos.spice    set-reset CML to CMOS converter of the output path
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ib rst_n vdda vssa

* The bias block expects a diode load here. The converter itself needs no
* bias current, so the 20 uA reference is only terminated.
XPref   ib     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; terminates the reference at a moderate Vsg

* reset inverter
XNrst   rst    rst_n  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XPrst   rst    rst_n  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum

* ------------------------------------------------------------------------------
* AC-coupled self-biased inverters
* ------------------------------------------------------------------------------

XCp     in_p   gp                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                       ; about 100 fF, five times the inverter input
XCn     in_n   gn                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                       ; about 100 fF, five times the inverter input
XN1p    ap     gp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2:4 for gain at 1.2 GHz
XP1p    ap     gp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2:4 for gain at 1.2 GHz
XN1n    an     gn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2:4 for gain at 1.2 GHz
XP1n    an     gn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2:4 for gain at 1.2 GHz
* feedback gates
XFnp    gp     vdda   ap     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42   ; several hundred kohm, corner far below the clock
XFpp    gp     vssa   ap     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42   ; several hundred kohm, corner far below the clock
XFnn    gn     vdda   an     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42   ; several hundred kohm, corner far below the clock
XFpn    gn     vssa   an     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122  as=0.122  pd=1.42   ps=1.42   ; several hundred kohm, corner far below the clock

* ------------------------------------------------------------------------------
* Restoring stage
* ------------------------------------------------------------------------------

XN2p    bp     ap     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58     ; 1:2, twice the pair
XP2p    bp     ap     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58     ; 1:2, twice the pair
XN2n    bn     an     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58     ; 1:2, twice the pair
XP2n    bn     an     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58     ; 1:2, twice the pair

* The pair holds bp and bn complementary. At half the strength of the
* inverters that drive it, it never meets them near a tie, where the slow ring
* edges of ss_hot turned small mismatch into edge delay.
XNyp    bp     bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; half the drivers
XPyp    bp     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half the drivers
XNyn    bn     bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; half the drivers
XPyn    bn     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half the drivers

* Reset pulls bn low, and the pair takes bp high, so the pair has one state
* at the operating point whatever the oscillator does.
XNrb    bn     rst    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58     ; wins over the PMOS driver at the operating point
XNrd    bp     vssa   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58     ; off, matches the load on bn

* ------------------------------------------------------------------------------
* Rising-edge pulses
* ------------------------------------------------------------------------------

* Only the rising edges of bp and bn are used. The oscillator's rising and
* falling edges differ in shape and the slicers meet them at different
* thresholds at each corner. Both output edges come from the same kind of
* edge, so the duty cycle stays at half a period.
XNd1p   d1p    bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd1p   d1p    bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
XNd2p   d2p    d1p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd2p   d2p    d1p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
XNd3p   d3p    d2p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd3p   d3p    d2p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
XNd1n   d1n    bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd1n   d1n    bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
XNd2n   d2n    d1n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd2n   d2n    d1n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
XNd3n   d3n    d2n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; pulse width, three minimum delays
XPd3n   d3n    d2n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; pulse width, three minimum delays
* pulse NANDs, edge input next to the output
XNe1p   sp     bp     stp    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; strong fall, the pulse edge that sets q
XNe2p   stp    d3p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; strong fall, the pulse edge that sets q
XPe1p   sp     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; weak, the pulse end is not timed
XPe2p   sp     d3p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; weak, the pulse end is not timed
XNe1n   sn     bn     stn    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; strong fall, the pulse edge that resets q
XNe2n   stn    d3n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; strong fall, the pulse edge that resets q
XPe1n   sn     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; weak, the pulse end is not timed
XPe2n   sn     d3n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.8   l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; weak, the pulse end is not timed

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------

* Reset holds qb high through a third NAND input, and q then follows low. The
* set side carries the same devices with the input tied off, so both latch
* nodes see equal loads.
XNq1    q      sp     qs     vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pulse input next to the output
XNq2    qs     qb     qs2    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; feedback, equal to the pulse input
XNq3    qs2    vdda   vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; always on, matches the reset device
XPq1    q      sp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; equal rise and fall of q
XPq2    q      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; equal rise and fall of q
XPq3    q      vdda   vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; off, matches the reset pull-up
XNr1    qb     sn     rs     vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; pulse input next to the output
XNr2    rs     q      rs2    vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; feedback, equal to the pulse input
XNr3    rs2    rst_n  vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; reset cuts the pull-down, wide for no added delay
XPr1    qb     sn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; equal rise and fall of qb
XPr2    qb     q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   ; equal rise and fall of qb
XPr3    qb     rst_n  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; reset pull-up, static, minimum

* ------------------------------------------------------------------------------
* Complementary readout
* ------------------------------------------------------------------------------

* Each latch node rises straight from its own pulse but falls one NAND delay
* later through the other node. The cross-coupled pair switches u and v where
* q and qb cross, so both output edges carry the same share of that delay.
XNu     u      q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; readout, 1:2
XPu     u      q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; readout, 1:2
XNv     v      qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; readout, 1:2
XPv     v      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; readout, 1:2
XNxu    u      v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; equal to the readout
XPxu    u      v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; equal to the readout
XNxv    v      u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; equal to the readout
XPxv    v      u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; equal to the readout

* output buffer
XNo     out    u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives about 20 fF
XPo     out    u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4.6   l=0.15  ad=1.334  as=1.334  pd=9.78   ps=9.78   ; trimmed to centre the pad duty cycle
XNd     od     v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; dummy, equal loads on u and v
XPd     od     v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; dummy, equal loads on u and v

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
