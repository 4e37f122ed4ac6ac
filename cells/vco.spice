* ----------------------------------------------------------------------------
* vco.spice    replica-biased differential ring oscillator
* ----------------------------------------------------------------------------

.subckt vco vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

* enable inverter
XMenp     en_b         en           vdda         vdda  sky130_fd_pr__pfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; logic inverter
XMenn     en_b         en           vssa         vssa  sky130_fd_pr__nfet_01v8    w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; logic inverter

* reference input, 20 uA
XMib      ib           ib           vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, Vsg near 0.9 V
XMibc     bias_p       ib           vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 copy
XMibs     bias_n       en_b         bias_p       vdda  sky130_fd_pr__pfet_01v8    w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; enable switch
XMbn      bias_n       bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; diode for amplifier tails
XMbnoff   bias_n       en_b         vssa         vssa  sky130_fd_pr__nfet_01v8    w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds bias off

* ----------------------------------------------------------------------------
* Voltage-to-current converter
* ----------------------------------------------------------------------------

* matched followers drop both inputs into the amplifier range
XMf1      vdda         vctrl        level_ctrl   vssa  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; follower, only load on vctrl
XMf1s     level_ctrl   bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA sink
XMf2      vdda         vi_source    level_fb     vssa  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; matched follower
XMf2s     level_fb     bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA sink

* amplifier forces vctrl across R1
XMv5      vi_tail      ib           vi_tail_on   vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 20 uA from reference
XMv6      vi_tail_on   en_b         vdda         vdda  sky130_fd_pr__pfet_01v8    w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; enable switch
XMv1      vi_mirror    level_fb     vi_tail      vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
XMv2      vi_gate      level_ctrl   vi_tail      vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
XMv3      vi_mirror    vi_mirror    vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XMv4      vi_gate      vi_mirror    vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XCv       vi_gate      vi_source                       sky130_fd_pr__cap_mim_m3_1 w=15.5  l=15.5 ; Miller compensation, 0.5 pF
XMvoff    vi_gate      en           vdda         vdda  sky130_fd_pr__pfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parks source off

* resistor current and its copy
XMvc      vi_source    vi_gate      vdda         vdda  sky130_fd_pr__pfet_01v8    w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 ; wide for 0.45 V headroom at 1.71 V
XR1       vi_source    vi_foot      vssa               sky130_fd_pr__res_high_po  w=1     l=45 ; 15 kohm, 68 uA at 1.025 V
XMr1s     vi_foot      en           vssa         vssa  sky130_fd_pr__nfet_01v8    w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; enable switch, 1 % of R1
XMpc      tail_bias    vi_gate      vdda         vdda  sky130_fd_pr__pfet_01v8    w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 ; 1:1 copy

* floor current from a resistor sets Kv/f
XMfls     floor_on     en_b         vdda         vdda  sky130_fd_pr__pfet_01v8    w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; enable switch, 1 % of Rfl
XRfl      floor_on     tail_bias    vssa               sky130_fd_pr__res_high_po  w=1     l=100 ; 32 kohm, 28 uA, sets Kv/f near 0.6
XMtref    tail_bias    tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8    w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; reference, 1:4 to each ring tail
XMtoff    tail_bias    en_b         vssa         vssa  sky130_fd_pr__nfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; holds tails off
XCtb      tail_bias    vssa                            sky130_fd_pr__cap_mim_m3_1 w=22    l=22 ; 1 pF filters mirror noise

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------

* Swing reference near 0.54 vdda. Lower references let the loads saturate
* at ff and 125 C, where the band's tuning span collapses.
XRa       vdda         swing_ref    vssa               sky130_fd_pr__res_high_po  w=0.35  l=30 ; upper divider
XRb       swing_ref    div_foot     vssa               sky130_fd_pr__res_high_po  w=0.35  l=35 ; lower divider
XMdivs    div_foot     en           vssa         vssa  sky130_fd_pr__nfet_01v8    w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; enable switch

* quarter-size half stage
XMrd      replica      replica      vdda         vdda  sky130_fd_pr__pfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; quarter load diode
XMrb      replica      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; quarter load
XMri      replica      vdda         replica_tail vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; quarter input, fully on
XMrt      replica_tail tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8    w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; quarter tail

* amplifier drives the load gates
XMa1      amp_mirror   replica      amp_tail     vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; low-Vt pair for 0.8 V input
XMa2      load_bias    swing_ref    amp_tail     vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; low-Vt pair for 0.8 V input
XMa3      amp_mirror   amp_mirror   vdda         vdda  sky130_fd_pr__pfet_01v8    w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XMa4      load_bias    amp_mirror   vdda         vdda  sky130_fd_pr__pfet_01v8    w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XMa5      amp_tail     bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8    w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2:1 of reference, 40 uA
XMaoff    load_bias    en           vdda         vdda  sky130_fd_pr__pfet_01v8    w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parks loads off
XCc       load_bias    vdda                            sky130_fd_pr__cap_mim_m3_1 w=22    l=22 ; 1 pF dominant pole, supply referred

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* The diodes are 0.4 of the load devices. Equal sizes put the loads at the
* symmetric point at low current, where the tuning curve flattens or folds.

* stage 1
XM1a      ring1_p      vco_p        tail1        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair, wide for stage gain
XM1b      ring1_n      vco_n        tail1        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair
XM1c      ring1_p      ring1_p      vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM1d      ring1_p      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM1e      ring1_n      ring1_n      vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM1f      ring1_n      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM1t      tail1        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8    w=32    l=0.5  ad=9.28   as=9.28   pd=64.58  ps=64.58  ; tail, 4x reference, long for flicker

* stage 2
XM2a      ring2_p      ring1_p      tail2        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair, wide for stage gain
XM2b      ring2_n      ring1_n      tail2        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair
XM2c      ring2_p      ring2_p      vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM2d      ring2_p      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM2e      ring2_n      ring2_n      vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM2f      ring2_n      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM2t      tail2        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8    w=32    l=0.5  ad=9.28   as=9.28   pd=64.58  ps=64.58  ; tail, 4x reference, long for flicker

* stage 3
XM3a      vco_p        ring2_p      tail3        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair, wide for stage gain
XM3b      vco_n        ring2_n      tail3        vssa  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  ; low-Vt pair
XM3c      vco_p        vco_p        vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM3d      vco_p        load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM3e      vco_n        vco_n        vdda         vdda  sky130_fd_pr__pfet_01v8    w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, clamps the low level
XM3f      vco_n        load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8    w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; load, gate set by replica
XM3t      tail3        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8    w=32    l=0.5  ad=9.28   as=9.28   pd=64.58  ps=64.58  ; tail, 4x reference, long for flicker

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------

* With the core's loads on the outputs, the fixed caps hold band 0 near
* 2.1 GHz at tt and 3.0 GHz at ff_cold, 12 % below the divider's highest
* working frequency there. The output stage's fixed caps are smaller by
* about the load that the converters and the divider's first cell add.

* band3 is the MSB, one unit over binary to keep codes 7 and 8 in order
XF1p      ring1_p      vssa                            sky130_fd_pr__cap_mim_m3_1 w=6.0   l=6.0 ; fixed, sets the top band
XC1p0     ring1_p      bank1p0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS1p0     bank1p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU1p0     bank1p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1p1     ring1_p      bank1p1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS1p1     bank1p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU1p1     bank1p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1p2     ring1_p      bank1p2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS1p2     bank1p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU1p2     bank1p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1p3     ring1_p      bank1p3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS1p3     bank1p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU1p3     bank1p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XF1n      ring1_n      vssa                            sky130_fd_pr__cap_mim_m3_1 w=6.0   l=6.0 ; fixed, sets the top band
XC1n0     ring1_n      bank1n0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS1n0     bank1n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU1n0     bank1n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1n1     ring1_n      bank1n1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS1n1     bank1n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU1n1     bank1n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1n2     ring1_n      bank1n2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS1n2     bank1n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU1n2     bank1n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC1n3     ring1_n      bank1n3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS1n3     bank1n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU1n3     bank1n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high

XF2p      ring2_p      vssa                            sky130_fd_pr__cap_mim_m3_1 w=6.0   l=6.0 ; fixed, sets the top band
XC2p0     ring2_p      bank2p0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS2p0     bank2p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU2p0     bank2p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2p1     ring2_p      bank2p1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS2p1     bank2p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU2p1     bank2p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2p2     ring2_p      bank2p2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS2p2     bank2p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU2p2     bank2p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2p3     ring2_p      bank2p3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS2p3     bank2p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU2p3     bank2p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XF2n      ring2_n      vssa                            sky130_fd_pr__cap_mim_m3_1 w=6.0   l=6.0 ; fixed, sets the top band
XC2n0     ring2_n      bank2n0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS2n0     bank2n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU2n0     bank2n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2n1     ring2_n      bank2n1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS2n1     bank2n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU2n1     bank2n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2n2     ring2_n      bank2n2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS2n2     bank2n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU2n2     bank2n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC2n3     ring2_n      bank2n3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS2n3     bank2n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU2n3     bank2n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high

XF3p      vco_p        vssa                            sky130_fd_pr__cap_mim_m3_1 w=4.5   l=4.5 ; smaller, the outputs carry the converters and the divider
XC3p0     vco_p        bank3p0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS3p0     bank3p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU3p0     bank3p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3p1     vco_p        bank3p1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS3p1     bank3p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU3p1     bank3p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3p2     vco_p        bank3p2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS3p2     bank3p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU3p2     bank3p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3p3     vco_p        bank3p3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS3p3     bank3p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU3p3     bank3p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XF3n      vco_n        vssa                            sky130_fd_pr__cap_mim_m3_1 w=4.5   l=4.5 ; smaller, the outputs carry the converters and the divider
XC3n0     vco_n        bank3n0                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 ; 1 unit
XS3n0     bank3n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU3n0     bank3n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3n1     vco_n        bank3n1                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=2 ; 2 units
XS3n1     bank3n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU3n1     bank3n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3n2     vco_n        bank3n2                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=4 ; 4 units
XS3n2     bank3n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU3n2     bank3n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high
XC3n3     vco_n        bank3n3                         sky130_fd_pr__cap_mim_m3_1 w=3.2   l=3.2 m=9 ; 9 units
XS3n3     bank3n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8    w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU3n3     bank3n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8    w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; keeps open plate high

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ring1_p ring1_p      vssa         3f
cw_ring1_n ring1_n      vssa         3f
cw_ring2_p ring2_p      vssa         3f
cw_ring2_n ring2_n      vssa         3f
cw_vco_p  vco_p        vssa         3f
cw_vco_n  vco_n        vssa         3f
cw_load   load_bias    vssa         5f
cw_tail   tail_bias    vssa         5f
cw_vctrl  vctrl        vssa         2f

.ends vco
