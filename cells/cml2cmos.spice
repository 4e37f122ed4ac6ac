* ------------------------------------------------------------------------------
* cml2cmos.spice    set-reset CML to CMOS converter of the output path
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ib rst_n vdda vssa

* The bias block expects a diode load here. The converter itself needs no
* bias current, so the 20 uA reference is only terminated.
XPref   ib     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58  ; terminates the reference at a moderate Vsg

* reset inverter
XNrst   rst    rst_n  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XPrst   rst    rst_n  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum

* ------------------------------------------------------------------------------
* AC-coupled self-biased inverters
* ------------------------------------------------------------------------------

XCp     in_p   gp                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                       ; about 100 fF, five times the inverter input
XCn     in_n   gn                   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                       ; about 100 fF, five times the inverter input
XN1p    ap     gp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 2:4 for gain at 1.2 GHz
XP1p    ap     gp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 2:4 for gain at 1.2 GHz
XN1n    an     gn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 2:4 for gain at 1.2 GHz
XP1n    an     gn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 2:4 for gain at 1.2 GHz
* feedback gates
XFnp    gp     vdda   ap     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; several hundred kohm, corner far below the clock
XFpp    gp     vssa   ap     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; several hundred kohm, corner far below the clock
XFnn    gn     vdda   an     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=10    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; several hundred kohm, corner far below the clock
XFpn    gn     vssa   an     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=10    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; several hundred kohm, corner far below the clock

* ------------------------------------------------------------------------------
* Second self-biased stage
* ------------------------------------------------------------------------------

* The first stage leaves 0.4 to 0.6 V of slow swing on ap and an. A DC-coupled
* inverter sliced it at its own trip point, so the threshold mismatch of two
* stages moved each edge by 10 ps and more. The second stage is AC-coupled and
* self-biased as well, which cancels most of that offset. It carries no reset
* and no cross-coupled pair, since either held it away from its bias point.
XC2p    ap     hp                   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 32 fF, three times the inverter input
XC2n    an     hn                   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 32 fF, three times the inverter input
XFnp2   hp     vdda   bp     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42  ; shorter than the first stage's, so the bias recovers faster
XFpp2   hp     vssa   bp     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42  ; shorter than the first stage's, so the bias recovers faster
XFnn2   hn     vdda   bn     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42  ; shorter than the first stage's, so the bias recovers faster
XFpn2   hn     vssa   bn     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42  ; shorter than the first stage's, so the bias recovers faster
* inverters
XN2p    bp     hp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; as the first stage
XP2p    bp     hp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; as the first stage
XN2n    bn     hn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; as the first stage
XP2n    bn     hn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; as the first stage

* ------------------------------------------------------------------------------
* Rising-edge pulses
* ------------------------------------------------------------------------------

* Only the rising edges of bp and bn are used. The oscillator's rising and
* falling edges differ in shape and the slicers meet them at different
* thresholds at each corner. Both output edges come from the same kind of
* edge, so the duty cycle stays at half a period.
XNd1p   d1p    bp     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd1p   d1p    bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
XNd2p   d2p    d1p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd2p   d2p    d1p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
XNd3p   d3p    d2p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd3p   d3p    d2p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
XNd1n   d1n    bn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd1n   d1n    bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
XNd2n   d2n    d1n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd2n   d2n    d1n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
XNd3n   d3n    d2n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pulse width, three minimum delays
XPd3n   d3n    d2n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pulse width, three minimum delays
* Reset holds d3p and d3n low, so neither pulse gate fires and the latch
* keeps the state that its own reset input gives.
XNr4p   d3p    rst    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; wins over the 0.84 um PMOS of the last delay
XNr4n   d3n    rst    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; wins over the 0.84 um PMOS of the last delay
* pulse NANDs, edge input next to the output
* From here to the buffer every timed device is twice its earlier width,
* because mismatch in the latch and the readout set most of the spread left
* once the second stage was self-biased.
XNe1p   sp     bp     stp    vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; strong fall, the pulse edge that sets q
XNe2p   stp    d3p    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; strong fall, the pulse edge that sets q
XPe1p   sp     bp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78  ; weak, the pulse end is not timed
XPe2p   sp     d3p    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78  ; weak, the pulse end is not timed
XNe1n   sn     bn     stn    vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; strong fall, the pulse edge that resets q
XNe2n   stn    d3n    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; strong fall, the pulse edge that resets q
XPe1n   sn     bn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78  ; weak, the pulse end is not timed
XPe2n   sn     d3n    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78  ; weak, the pulse end is not timed

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------

* Reset holds qb high through a third NAND input, and q then follows low. The
* set side carries the same devices with the input tied off, so both latch
* nodes see equal loads.
XNq1    q      sp     qs     vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; pulse input next to the output
XNq2    qs     qb     qs2    vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; feedback, equal to the pulse input
XNq3    qs2    vdda   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; always on, matches the reset device
XPq1    q      sp     vdda   vdda  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; equal rise and fall of q
XPq2    q      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; equal rise and fall of q
XPq3    q      vdda   vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; off, matches the reset pull-up
XNr1    qb     sn     rs     vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; pulse input next to the output
XNr2    rs     q      rs2    vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; feedback, equal to the pulse input
XNr3    rs2    rst_n  vssa   vssa  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; reset cuts the pull-down, wide for no added delay
XPr1    qb     sn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; equal rise and fall of qb
XPr2    qb     q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; equal rise and fall of qb
XPr3    qb     rst_n  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; reset pull-up, static, minimum

* ------------------------------------------------------------------------------
* Complementary readout
* ------------------------------------------------------------------------------

* Each latch node rises straight from its own pulse but falls one NAND delay
* later through the other node. The cross-coupled pair switches u and v where
* q and qb cross, so both output edges carry the same share of that delay.
XNu     u      q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; readout, 1:2
XPu     u      q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; readout, 1:2
XNv     v      qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; readout, 1:2
XPv     v      qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; readout, 1:2
XNxu    u      v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; equal to the readout
XPxu    u      v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; equal to the readout
XNxv    v      u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; equal to the readout
XPxv    v      u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; equal to the readout

* output buffer
XNo     out    u      vssa   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; drives the clock gate, twice for mismatch
XPo     out    u      vdda   vdda  sky130_fd_pr__pfet_01v8 w=9.2   l=0.15  ad=2.668 as=2.668 pd=18.98 ps=18.98 ; trimmed to centre the pad duty cycle, twice for mismatch
XNd     od     v      vssa   vssa  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; dummy, equal loads on u and v
XPd     od     v      vdda   vdda  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 ; dummy, equal loads on u and v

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
