* ----------------------------------------------------------------------------
* vco.spice    symmetric-load ring oscillator with replica bias
* ----------------------------------------------------------------------------

.subckt vco vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

* enable inverter
XMenp     en_b         en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; logic inverter
XMenn     en_b         en           vssa         vssa  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; logic inverter

* reference input, 20 uA
XMib      ib           ib           vdda         vdda  sky130_fd_pr__pfet_01v8     w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode, Vsg near 0.9 V
XMibc     bias_p       ib           vdda         vdda  sky130_fd_pr__pfet_01v8     w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 copy
XMibs     bias_n       en_b         bias_p       vdda  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; enable switch
XMbn      bias_n       bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; diode for the sinks, 20 uA
XMbnoff   bias_n       en_b         vssa         vssa  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds the sinks off

* ----------------------------------------------------------------------------
* Voltage-to-current converter
* ----------------------------------------------------------------------------

* matched followers drop both inputs into the amplifier range
XMf1      vdda         vctrl        level_ctrl   vssa  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; follower, only load on vctrl
XMf1s     level_ctrl   bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA sink
XMf2      vdda         vi_source    level_fb     vssa  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; matched follower
XMf2s     level_fb     bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA sink
XMf1off   level_ctrl   en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; parks the pair off, or the parked vi_gate feeds its mirror
XMf2off   level_fb     en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; parks the pair off

* amplifier forces vctrl across R1
XMv5      vi_tail      ib           vi_tail_on   vdda  sky130_fd_pr__pfet_01v8     w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 20 uA from reference
XMv6      vi_tail_on   en_b         vdda         vdda  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; enable switch
XMv1      vi_mirror    level_fb     vi_tail      vdda  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
XMv2      vi_gate      level_ctrl   vi_tail      vdda  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair
XMv3      vi_mirror    vi_mirror    vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XMv4      vi_gate      vi_mirror    vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; mirror
XCv       vi_gate      vi_source                       sky130_fd_pr__cap_mim_m3_1 w=15.5  l=15.5 ; Miller compensation, 0.5 pF
XMvoff    vi_gate      en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parks source off

* resistor current and its copy
XMvc      vi_source    vi_gate      vdda         vdda  sky130_fd_pr__pfet_01v8     w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 ; wide for 0.45 V headroom at 1.71 V
XR1       vi_source    vi_foot      vssa               sky130_fd_pr__res_high_po  w=1     l=81 ; 27 kohm, 38 uA at vmid
XMr1s     vi_foot      en           vssa         vssa  sky130_fd_pr__nfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; enable switch, under 1 % of R1
XMpc      sum          vi_gate      vdda         vdda  sky130_fd_pr__pfet_01v8     w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 ; 1:1 copy into the sum

* offset sink and sum
XMfl      sum          bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8     w=0.6   l=1    ad=0.174  as=0.174  pd=1.78   ps=1.78   ; narrow copy of the 20 uA diode, 4.7 uA offset at tt
XMsc      sum          vmid         sum_foot     vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  m=2 ; two steering devices, holds the foot at their sources
XMsd      sum_foot     sum          vssa         vssa  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  m=2 ; sum diode, two sinks, low Vdsat for 0.3 V at the foot
XMsoff    sum          en_b         vssa         vssa  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds the steering sinks off

* ----------------------------------------------------------------------------
* Gain steering
* ----------------------------------------------------------------------------

* Degenerated pair between trk and vmid. The trk side, doubled, is the
* reference of the ring tails, so g is one at trk = vmid.
XMgs1     steer_trk    sum          vssa         vssa  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; half the sum diode
XMgs2     steer_mid    sum          vssa         vssa  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; half the sum diode
XMg1      trk_mirror   trk          steer_trk    vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; low Vt keeps the sinks saturated
XMg2      mid_load     vmid         steer_mid    vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; matched to XMg1
XRg       steer_trk    steer_mid    vssa               sky130_fd_pr__res_high_po  w=0.35  l=36 ; 37 kohm, g near 1.6 at trk = vdda - 0.35 V
XMgd      trk_mirror   trk_mirror   vdda         vdda  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; low-Vt diode keeps XMg1 saturated
XMgc      tail_bias    trk_mirror   vdda         vdda  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  m=2 ; doubles the trk side
XMgm      mid_load     mid_load     vdda         vdda  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; matches the drains of the pair
XMgoff    trk_mirror   en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; parks the copy off

* tail reference
XMtref    tail_bias    tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; reference, one finger of each ring tail's 24
XMtoff    tail_bias    en_b         vssa         vssa  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; holds the tails off
XCtb      tail_bias    vssa                            sky130_fd_pr__cap_mim_m3_1 w=12    l=12 ; filters the reference, kept small for a fast start

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------

* quarter-size half stage, the whole quarter tail in one side
XMrd      replica      replica      vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; one finger of a load diode
XMrb      replica      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; one finger of a load
XMri      replica      vdda         replica_tail vssa  sky130_fd_pr__nfet_01v8_lvt w=5.0   l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  ; quarter input, fully on
XMrt      replica_tail tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=6 ; quarter tail

* Unity-gain amplifier drives load_bias until the replica's low level
* equals it. PMOS inputs sense both nodes directly down to 0.3 V.
XMab      amp_bias     amp_bias     vdda         vdda  sky130_fd_pr__pfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; tail diode, 20 uA, wide for a low Vdsat
XMabs     amp_bias     bias_n       vssa         vssa  sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 20 uA sink for the diode
XMat      amp_tail     amp_bias     vdda         vdda  sky130_fd_pr__pfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2 ; 2:1 of the diode, 40 uA
XMa1      amp_mirror   replica      amp_tail     vdda  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; low Vt and wide, leaves the tail 0.2 V at 1.71 V
XMa2      load_bias    load_bias    amp_tail     vdda  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; matched to XMa1
XMa3      amp_mirror   amp_mirror   vssa         vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; low Vt mirror leaves XMa1 headroom
XMa4      load_bias    amp_mirror   vssa         vssa  sky130_fd_pr__nfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; mirror, low Vdsat for load_bias near 0.38 V
XMaoff    load_bias    en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parks loads off
XMboff    amp_bias     en           vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; parks the amplifier tail off
XCc       load_bias    vdda                            sky130_fd_pr__cap_mim_m3_1 w=12    l=12 ; dominant pole, supply referred

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* stage 1
XM1a      ring1_p      vco_p        tail1        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair, switches fully on the swing
XM1b      ring1_n      vco_n        tail1        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair
XM1c      ring1_p      ring1_p      vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load, four replica fingers
XM1d      ring1_p      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM1e      ring1_n      ring1_n      vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load
XM1f      ring1_n      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM1t      tail1        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=24 ; tail, minimum length for sharp switching

* stage 2
XM2a      ring2_p      ring1_p      tail2        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair, switches fully on the swing
XM2b      ring2_n      ring1_n      tail2        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair
XM2c      ring2_p      ring2_p      vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load, four replica fingers
XM2d      ring2_p      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM2e      ring2_n      ring2_n      vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load
XM2f      ring2_n      load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM2t      tail2        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=24 ; tail, minimum length for sharp switching

* stage 3
XM3a      vco_p        ring2_p      tail3        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair, switches fully on the swing
XM3b      vco_n        ring2_n      tail3        vssa  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58  ; low-Vt pair
XM3c      vco_p        vco_p        vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load, four replica fingers
XM3d      vco_p        load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM3e      vco_n        vco_n        vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; diode, equal to the load
XM3f      vco_n        load_bias    vdda         vdda  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4 ; load, gate set by replica
XM3t      tail3        tail_bias    vssa         vssa  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=24 ; tail, minimum length for sharp switching

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------

* band3 is the MSB, one unit over binary to keep codes 7 and 8 in order
XF1p      ring1_p      vssa                            sky130_fd_pr__cap_mim_m3_1 w=5.4   l=5.4 ; fixed, sets the top band
XC1p0     ring1_p      bank1p0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS1p0     bank1p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU1p0     bank1p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1p1     ring1_p      bank1p1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS1p1     bank1p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU1p1     bank1p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1p2     ring1_p      bank1p2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS1p2     bank1p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU1p2     bank1p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1p3     ring1_p      bank1p3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS1p3     bank1p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU1p3     bank1p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XF1n      ring1_n      vssa                            sky130_fd_pr__cap_mim_m3_1 w=5.4   l=5.4 ; fixed, sets the top band
XC1n0     ring1_n      bank1n0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS1n0     bank1n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU1n0     bank1n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1n1     ring1_n      bank1n1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS1n1     bank1n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU1n1     bank1n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1n2     ring1_n      bank1n2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS1n2     bank1n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU1n2     bank1n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC1n3     ring1_n      bank1n3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS1n3     bank1n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU1n3     bank1n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XF2p      ring2_p      vssa                            sky130_fd_pr__cap_mim_m3_1 w=5.4   l=5.4 ; fixed, sets the top band
XC2p0     ring2_p      bank2p0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS2p0     bank2p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU2p0     bank2p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2p1     ring2_p      bank2p1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS2p1     bank2p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU2p1     bank2p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2p2     ring2_p      bank2p2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS2p2     bank2p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU2p2     bank2p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2p3     ring2_p      bank2p3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS2p3     bank2p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU2p3     bank2p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XF2n      ring2_n      vssa                            sky130_fd_pr__cap_mim_m3_1 w=5.4   l=5.4 ; fixed, sets the top band
XC2n0     ring2_n      bank2n0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS2n0     bank2n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU2n0     bank2n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2n1     ring2_n      bank2n1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS2n1     bank2n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU2n1     bank2n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2n2     ring2_n      bank2n2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS2n2     bank2n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU2n2     bank2n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC2n3     ring2_n      bank2n3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS2n3     bank2n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU2n3     bank2n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XF3p      vco_p        vssa                            sky130_fd_pr__cap_mim_m3_1 w=4.0   l=4.0 ; fixed, smaller, the outputs carry the converters
XC3p0     vco_p        bank3p0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS3p0     bank3p0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU3p0     bank3p0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3p1     vco_p        bank3p1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS3p1     bank3p1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU3p1     bank3p1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3p2     vco_p        bank3p2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS3p2     bank3p2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU3p2     bank3p2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3p3     vco_p        bank3p3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS3p3     bank3p3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU3p3     bank3p3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XF3n      vco_n        vssa                            sky130_fd_pr__cap_mim_m3_1 w=4.0   l=4.0 ; fixed, smaller, the outputs carry the converters
XC3n0     vco_n        bank3n0                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 ; 1 unit
XS3n0     bank3n0      band0        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; switch scaled with cap
XU3n0     bank3n0      band0        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3n1     vco_n        bank3n1                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=2 ; 2 units
XS3n1     bank3n1      band1        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2 ; switch scaled with cap
XU3n1     bank3n1      band1        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3n2     vco_n        bank3n2                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=4 ; 4 units
XS3n2     bank3n2      band2        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4 ; switch scaled with cap
XU3n2     bank3n2      band2        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V
XC3n3     vco_n        bank3n3                         sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85 m=9 ; 9 units
XS3n3     bank3n3      band3        vssa         vssa  sky130_fd_pr__nfet_01v8     w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   m=9 ; switch scaled with cap
XU3n3     bank3n3      band3        vdda         vdda  sky130_fd_pr__pfet_01v8     w=0.42  l=0.2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, holds the open plate high; longer damps the ring less but slows band 0 below 1.2 GHz at ss, -40 C, 1.71 V

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ring1_p   ring1_p      vssa         3f
cw_ring1_n   ring1_n      vssa         3f
cw_ring2_p   ring2_p      vssa         3f
cw_ring2_n   ring2_n      vssa         3f
cw_vco_p     vco_p        vssa         3f
cw_vco_n     vco_n        vssa         3f
cw_load      load_bias    vssa         5f
cw_tail      tail_bias    vssa         5f
cw_vctrl     vctrl        vssa         2f

.ends vco
