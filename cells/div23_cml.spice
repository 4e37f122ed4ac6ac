* ------------------------------------------------------------------------------
* div23_cml.spice    CML 2/3 divider cell at oscillator rate
* ------------------------------------------------------------------------------

.subckt div23_cml in_p in_n p mod_in out_p out_n mod_out ib rst_n vdda vssa

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode
XMib      ib       ib       vdda     vdda  sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 20 uA at a moderate Vsg
XMibn     nb       ib       vdda     vdda  sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 copy
XMibc     cb       ib       vdda     vdda  sky130_fd_pr__pfet_01v8      w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 copy
* tail diode
XMnb      nb       nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA, tails are multiples
* clock common mode near 1.2 V at ss_hot, one Vgs plus the resistor drop
* The drop rises with the resistors while the latch outputs fall with their
* loads. At 23 kohm the clock sat 70 mV under the outputs at ss_hot, the clock
* switches had no drain headroom, and the cell free-ran on the ring's 0.1 V.
XMcb      cb       cb       cb_r     vssa  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tracks the clock pair
XRcb      cb_r     vssa     vssa           sky130_fd_pr__res_high_po_0p35    l=15                                                    ; 16 kohm, 0.24 V under the outputs at ss_hot
XCcb      cb       vssa                    sky130_fd_pr__cap_mim_m3_1   w=6     l=6                                        ; quiet bias node

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------

* the oscillator common mode is not ours, so the clock is AC coupled
XCkp      in_p     ckp                     sky130_fd_pr__cap_mim_m3_1   w=9     l=9                                        ; about 160 fF, several times the clock gates
XCkn      in_n     ckn                     sky130_fd_pr__cap_mim_m3_1   w=9     l=9                                        ; about 160 fF, several times the clock gates
XRkp      cb       ckp      vssa           sky130_fd_pr__res_high_po_0p35    l=44                                                    ; 45 kohm, corner near 20 MHz
XRkn      cb       ckn      vssa           sky130_fd_pr__res_high_po_0p35    l=44                                                    ; 45 kohm, corner near 20 MHz

* ------------------------------------------------------------------------------
* CMOS inputs
* ------------------------------------------------------------------------------

* mod_in complement
XMmip     mib      mod_in   vdda     vdda  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; fast, inside the mod_in loop
XMmin     mib      mod_in   vssa     vssa  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; fast, inside the mod_in loop
* p complement
XMpip     pb       p        vdda     vdda  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; static
XMpin     pb       p        vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; static

* reset inverter
XMrsp     rst      rst_n    vdda     vdda  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives six reset gates
XMrsn     rst      rst_n    vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; drives six reset gates

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* A latch output can only be pulled down by its pairs, so one switch to vssa
* on one node of each latch sets its state against the load resistor alone.
* Reset holds A high with its master high, and F and M low. With the TSPC
* cells held, the first rise of mod1 then comes exactly M rising ckp edges
* after release, whichever clock phase the release meets.
XMrxb     xb       rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch
XMron     out_n    rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch
XMru      u        rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch
XMrf      f        rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch
XMry      y        rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch
XMrm      m        rst      vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; under 1 kohm at ss_hot, light load on the latch

* ------------------------------------------------------------------------------
* Output flip-flop A, D = not A, or M and p
* ------------------------------------------------------------------------------

* master, transparent while ckp is low
XMa1t     a1_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 80 uA tail
XMa1c     a1_d     ckn      a1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMa1h     a1_h     ckp      a1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMa1d     x        out_p    a1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMa1e     xb       out_n    a1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMa1k     x        xb       a1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMa1l     xb       x        a1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRa1p     vdda     x        vssa           sky130_fd_pr__res_high_po_0p35    l=4.4                                                   ; 5.4 kohm, about 0.5 V swing
XRa1n     vdda     xb       vssa           sky130_fd_pr__res_high_po_0p35    l=4.4                                                   ; 5.4 kohm, about 0.5 V swing
* slave
XMa2t     a2_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 80 uA tail
XMa2c     a2_d     ckp      a2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMa2h     a2_h     ckn      a2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMa2d     out_n    x        a2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMa2e     out_p    xb       a2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMa2k     out_p    out_n    a2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMa2l     out_n    out_p    a2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRa2p     vdda     out_p    vssa           sky130_fd_pr__res_high_po_0p35    l=4.4                                                   ; 5.4 kohm, about 0.5 V swing
XRa2n     vdda     out_n    vssa           sky130_fd_pr__res_high_po_0p35    l=4.4                                                   ; 5.4 kohm, about 0.5 V swing
* swallow, M and p pull xb low with twice the latch current
* Not clocked, because while M is high both masters already hold the forced value.
XMsat     sa_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=16    l=0.5   ad=4.64   as=4.64   pd=32.58  ps=32.58  ; 160 uA, twice the latch
XMsap     sa_s     p        sa_t     vssa  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; switch on the rail-to-rail p
XMsaq     vdda     pb       sa_t     vssa  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; dumps the current when p is low
XMsam     xb       m        sa_s     vssa  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; twice the data pair
XMsan     vdda     mb       sa_s     vssa  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; twice the data pair

* ------------------------------------------------------------------------------
* Fall flip-flop F, D = A and not (M and p)
* ------------------------------------------------------------------------------

* master
XMf1t     f1_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 50 uA tail, light load
XMf1c     f1_d     ckn      f1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMf1h     f1_h     ckp      f1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMf1d     ub       out_p    f1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMf1e     u        out_n    f1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMf1k     u        ub       f1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMf1l     ub       u        f1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRf1p     vdda     u        vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
XRf1n     vdda     ub       vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
* slave
XMf2t     f2_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 50 uA tail, light load
XMf2c     f2_d     ckp      f2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMf2h     f2_h     ckn      f2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMf2d     fb       u        f2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMf2e     f        ub       f2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMf2k     f        fb       f2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMf2l     fb       f        f2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRf2p     vdda     f        vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
XRf2n     vdda     fb       vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
* no fall while A is held high
XMsft     sf_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  ; 100 uA, twice the latch
XMsfp     sf_s     p        sf_t     vssa  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; switch on the rail-to-rail p
XMsfq     vdda     pb       sf_t     vssa  sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; dumps the current when p is low
XMsfm     u        m        sf_s     vssa  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; twice the data pair
XMsfn     vdda     mb       sf_s     vssa  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; twice the data pair

* ------------------------------------------------------------------------------
* Modulus flip-flop M, D = F and mod_in
* ------------------------------------------------------------------------------

* M samples mod_in two periods after A rises, so the path through the
* converter and cell 1 has two periods to settle, and A then stays high
* for the extra period. At ff_cold and 3.3 GHz mod_in rises only about
* 0.7 period before F falls, so its series switch is low Vt.
* master, mod_in switches the F side and its complement takes the current
XMm1t     m1_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 50 uA tail, light load
XMm1c     m1_d     ckn      m1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMm1h     m1_h     ckp      m1_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMm1d     yb       f        m1_s     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMm1s     m1_s     mod_in   m1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; series switch, low Vt so the slow mod_in edge acts early
XMm1e     y        fb       m1_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMm1f     y        mib      m1_d     vssa  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; takes the current when mod_in is low
XMm1k     y        yb       m1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMm1l     yb       y        m1_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRm1p     vdda     y        vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
XRm1n     vdda     yb       vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
* slave
XMm2t     m2_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 50 uA tail, light load
XMm2c     m2_d     ckp      m2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMm2h     m2_h     ckn      m2_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; clock switch, low Vt for headroom
XMm2d     mb       y        m2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMm2e     m        yb       m2_d     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; data pair
XMm2k     m        mb       m2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XMm2l     mb       m        m2_h     vssa  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; loop gain above one
XRm2p     vdda     m        vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing
XRm2n     vdda     mb       vssa           sky130_fd_pr__res_high_po_0p35    l=7.04                                                  ; 8 kohm, about 0.5 V swing

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* mod_out converter
XMct      mo_t     nb       vssa     vssa  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 10 uA, mod_out is not timed
XMcp      mo_a     mb       mo_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; small, light load on M
XMcn      mo_b     m        mo_t     vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; small, light load on M
XMcd      mo_a     mo_a     vdda     vdda  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; mirror diode
XMcm      mo_b     mo_a     vdda     vdda  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; mirror output
XMcop     mod_out  mo_b     vdda     vdda  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; output inverter
XMcon     mod_out  mo_b     vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; output inverter

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_out_p  out_p    vssa     5f       ; three latch pairs and the converter
cw_out_n  out_n    vssa     5f       ; three latch pairs and the converter
cw_ckp    ckp      vssa     4f       ; clock spine to six latches
cw_ckn    ckn      vssa     4f       ; clock spine to six latches

.ends div23_cml
