* ------------------------------------------------------------------------------
* vco_track.spice    slow integrator that centres the ring's control voltage
* ------------------------------------------------------------------------------

.subckt vco_track vctrl vmid hold centre en trk vdda vssa

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------

* en low wins over centre, and centre over hold. With en low the capacitor is
* tied to vmid through the centring switch, so trk starts from vmid.

* inverters
Xeni_p    en_b     en       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static, L = 0.5 against leakage when hot
Xeni_n    en_b     en       vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xcni_p    centre_b centre   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static, L = 0.5 against leakage when hot
Xcni_n    centre_b centre   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot

* track = en and not centre and not hold
Xtrk_p1   tn1      en_b     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; three-input NOR, L = 0.5 against leakage
Xtrk_p2   tn2      centre   tn1      vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; three-input NOR, L = 0.5 against leakage
Xtrk_p3   track    hold     tn2      vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; three-input NOR, L = 0.5 against leakage
Xtrk_n1   track    en_b     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xtrk_n2   track    centre   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xtrk_n3   track    hold     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xtki_p    track_b  track    vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static, L = 0.5 against leakage when hot
Xtki_n    track_b  track    vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot

* buffer on = en and centre
Xbuf_p1   bn1      en_b     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; two-input NOR, L = 0.5 against leakage
Xbuf_p2   buf_on   centre_b bn1      vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; two-input NOR, L = 0.5 against leakage
Xbuf_n1   buf_on   en_b     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xbuf_n2   buf_on   centre_b vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xbfi_p    buf_off  buf_on   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static, L = 0.5 against leakage when hot
Xbfi_n    buf_off  buf_on   vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot

* centring switch closed = centre or not en
Xcsw_p1   csw      en       vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; two-input NAND, L = 0.5 against leakage
Xcsw_p2   csw      centre_b vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; two-input NAND, L = 0.5 against leakage
Xcsw_n1   csw      en       cn1      vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xcsw_n2   cn1      centre_b vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot
Xcsi_p    csw_b    csw      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; static, L = 0.5 against leakage when hot
Xcsi_n    csw_b    csw      vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; static, L = 0.5 against leakage when hot

* ------------------------------------------------------------------------------
* Bias, 0.5 uA
* ------------------------------------------------------------------------------

* vcp sits one PMOS diode below vdda, at 0.25 uA in a narrow device, so the
* PMOS mirrors keep about 0.2 V under their cascodes. nb itself biases the
* NMOS cascodes, since the mirror's diode runs 0.2 V below it.
Xrb_sw    rb_top   en_b     vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=1          ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; enable switch, long to cut its leakage, 5 mV drop
Xrb       rb_top   nb       vssa             sky130_fd_pr__res_xhigh_po_0p35 l=310        ; 2.4 Mohm with its ends, (vdda - Vgs)/R near 0.5 uA
Xnb       nb       nb       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4     m=2  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; two units of 0.25 uA, long for matching
Xnb_off   nb       en_b     vssa     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, grounds the mirror gates
cw_nb     nb       vssa     5f
Xcp_s     vcp      nb       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit, 0.25 uA
Xcp_d     vcp      vcp      vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=4          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; narrow and long, Vsg 0.2 V above the cascodes

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

* The source resistor sets the pair's transconductance, 2/(Rd + 2/gm), and
* the PMOS mirrors divide it by 10 into the output. Kt = Gm/(10 C) scales
* with 1/C, so the capacitor's m is the one size to change to rescale it.
Xt1       s1       nb       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; tail unit, 0.25 uA
Xt2       s2       nb       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; tail unit, 0.25 uA
Xrd       s1       s2       vssa             sky130_fd_pr__res_xhigh_po_0p35 l=190        ; 1.4 Mohm, most of 1/Gm, so Gm follows the resistor
Xm1       p1g      vctrl    s1       vssa  sky130_fd_pr__nfet_01v8 w=4     l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, weak inversion for the largest gm
Xm2       p2g      vmid     s2       vssa  sky130_fd_pr__nfet_01v8 w=4     l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, gate load only on vmid
Xp1       p1g      p1g      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1     l=2     m=10 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; ten units, output is one
Xp2       p2g      p2g      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1     l=2     m=10 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; ten units, output is one

* Both outputs are cascoded, so the current does not follow trk across its
* range. The NMOS diode carries its own cascode to match its drain voltage.
Xp1o      a1       p1g      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1     l=2          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit, sources I1/10
Xp1c      gmo      vcp      a1       vdda  sky130_fd_pr__pfet_01v8 w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode, small drain on gmo
Xp2o      a2       p2g      vdda     vdda  sky130_fd_pr__pfet_01v8 w=1     l=2          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; unit, I2/10 to the NMOS mirror
Xp2c      n3g      vcp      a2       vdda  sky130_fd_pr__pfet_01v8 w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode, matches the other output
Xn3c      n3g      nb       b3       vssa  sky130_fd_pr__nfet_01v8 w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode of the diode, matches the output
Xn3       b3       n3g      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 1:1 mirror, long for matching
Xn3o      b3o      n3g      vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; sinks I2/10
Xn3oc     gmo      nb       b3o      vssa  sky130_fd_pr__nfet_01v8 w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode, small drain on gmo

* Out of tracking the two diode gates are shorted, so both outputs carry the
* same current and the parked output puts nothing into vmid.
Xpshort   p1g      track    p2g      vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gate short, both gates near 0.9 V
Xnshort   p1g      track_b  p2g      vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58   ; NMOS half, the PMOS alone is weak at ss
Xgsw_n    gmo      track    trk      vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, little charge to inject
Xgsw_p    gmo      track_b  trk      vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, cancels the NMOS charge
Xgpk_n    gmo      track_b  vmid     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; park, keeps the switch off by 0.35 V or more
Xgpk_p    gmo      track    vmid     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; park
cw_gmo    gmo      vssa     1f

* ------------------------------------------------------------------------------
* Centring buffer, 3.5 uA while centre is high
* ------------------------------------------------------------------------------

* Follower of vmid. It senses trk past the centring switch, so it lifts cbo
* until the PMOS half conducts where the NMOS half has no gate drive (ss,
* -40 C, trk near vmid). The tail is switched at its drain, so its gate
* stays biased and the buffer starts slewing at once.
Xtc       tcd      nb       vssa     vssa  sky130_fd_pr__nfet_01v8 w=1     l=4     m=14 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; fourteen units, slews 4 pF by 0.7 V in 0.8 us
Xtc_sw    sc       buf_on   tcd      vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tail switch, about 10 mV drop
Xc1       pcg      vmid     sc       vssa  sky130_fd_pr__nfet_01v8 w=4     l=2          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, L = 2 for gain
Xc2       cbo      trk      sc       vssa  sky130_fd_pr__nfet_01v8 w=4     l=2          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; input pair, small gate charge on trk
Xpc1      pcg      pcg      vdda     vdda  sky130_fd_pr__pfet_01v8 w=4     l=2          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; mirror load, L = 2 for gain
Xpc2      cbo      pcg      vdda     vdda  sky130_fd_pr__pfet_01v8 w=4     l=2          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; mirror load
Xpc_off   pcg      buf_on   vdda     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, lifts the load gates
Xcpk_n    cbo      buf_off  vmid     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; park, keeps the switch off by 0.35 V or more
Xcpk_p    cbo      buf_on   vmid     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; park
Xcsw_sn   cbo      csw      trk      vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58   ; centring switch, 3.5 uA at any trk
Xcsw_sp   cbo      csw_b    trk      vdda  sky130_fd_pr__pfet_01v8 w=1     l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58   ; centring switch
cw_cbo    cbo      vssa     2f

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

Xct       trk      vssa                    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4 ; 4 pF, Kt near 24e3 per s
cw_trk    trk      vssa     5f

.ends vco_track
