* ------------------------------------------------------------------------------
* cp.spice       current-steering charge pump with replica amplifier
* ------------------------------------------------------------------------------

.subckt cp up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi
+ vctrl_cp vlo vhi vdda vssa

* Multiple units are drawn as one device of nf fingers, so that the model
* averages their mismatch as the layout does.

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------
XPref ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4           ; 20 uA diode, four units
XPfeed nref ib vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4        ; 20 uA into the nmos diode
XNref nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4       ; nmos diode, four units
cw_ib ib vssa 5f                                                                                        ; mirror gate bus
cw_nref nref vssa 5f                                                                                    ; mirror gate bus

* ------------------------------------------------------------------------------
* Trim decode
* ------------------------------------------------------------------------------
XPti0 trimb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, static
XNti0 trimb0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static
XPti1 trimb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, static
XNti1 trimb1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static
XPti2 trimb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, static
XNti2 trimb2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static
XPti3 trimb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, static
XNti3 trimb3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static

* ------------------------------------------------------------------------------
* Up current DAC
* ------------------------------------------------------------------------------
XPu0 pu ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58                   ; base unit, 5 uA
XPu_b0 pu pg0 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58                ; bit 0, 5 uA
XPu_b1 pu pg1 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=2           ; bit 1, 10 uA
XPu_b2 pu pg2 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=4         ; bit 2, 20 uA
XPu_b3 pu pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=8       ; bit 3, 40 uA
* Bits switch at the gates to keep the series drop out of the pmos headroom.
XPg_on0 pg0 trimb0 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; small static switch
XNg_on0 pg0 trim0 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small static switch, pmos alone is weak at ib
XPg_off0 pg0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; small, parks an unused bit
XPg_on1 pg1 trimb1 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; small static switch
XNg_on1 pg1 trim1 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small static switch, pmos alone is weak at ib
XPg_off1 pg1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; small, parks an unused bit
XPg_on2 pg2 trimb2 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; small static switch
XNg_on2 pg2 trim2 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small static switch, pmos alone is weak at ib
XPg_off2 pg2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; small, parks an unused bit
XPg_on3 pg3 trimb3 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; small static switch
XNg_on3 pg3 trim3 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small static switch, pmos alone is weak at ib
XPg_off3 pg3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; small, parks an unused bit

* ------------------------------------------------------------------------------
* Down current DAC
* ------------------------------------------------------------------------------
XNd0 nd nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58                  ; base unit, 5 uA
XNd_b0 nd ng0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58                 ; bit 0, 5 uA
XNd_b1 nd ng1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2          ; bit 1, 10 uA
XNd_b2 nd ng2 vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4         ; bit 2, 20 uA
XNd_b3 nd ng3 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8         ; bit 3, 40 uA
XNh_on0 ng0 trim0 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; small static switch
XNh_off0 ng0 trimb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; small, parks an unused bit
XNh_on1 ng1 trim1 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; small static switch
XNh_off1 ng1 trimb1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; small, parks an unused bit
XNh_on2 ng2 trim2 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; small static switch
XNh_off2 ng2 trimb2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; small, parks an unused bit
XNh_on3 ng3 trim3 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; small static switch
XNh_off3 ng3 trimb3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; small, parks an unused bit
cw_pu pu vssa 3f                                                                                        ; DAC drain bus
cw_nd nd vssa 3f                                                                                        ; DAC drain bus

* ------------------------------------------------------------------------------
* Pump kill
* ------------------------------------------------------------------------------
* miss and freeze open a series switch under each steering pair, which keeps
* the gating out of the UP and DN timing path.
XPlv_a lv_p miss vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; minimum, not timed
XPlv_b live freeze lv_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, not timed
XNlv_a live miss vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, not timed
XNlv_b live freeze vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, not timed
XPkl kill live vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; minimum, not timed
XNkl kill live vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, not timed
XPk pus kill pu vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58               ; wide, drop under 40 mV at 80 uA
XNk nds live nd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                 ; wide, drop under 40 mV at 80 uA

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* One inverter a switch gate, strong on the edge that turns its switch on and
* weak on the other, so that each steering pair makes before it breaks.
XPdr_uo g_uo up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; slow turn-off
XNdr_uo g_uo up vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          ; fast turn-on
XPdr_ud g_ud upb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; slow turn-off
XNdr_ud g_ud upb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; fast turn-on
XPdr_do g_do dnb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; fast turn-on
XNdr_do g_do dnb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; slow turn-off
XPdr_dd g_dd dn vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          ; fast turn-on
XNdr_dd g_dd dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; slow turn-off

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* The switches run close to saturation, so a threshold offset between the out
* and dummy switch moves pus or nds when the pair steers. The DAC drain
* capacitance then trades that step with vctrl_cp on every pulse, which is why
* the switches are large in area rather than small.
XPs_out vctrl_cp g_uo pus vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; large area, low threshold scatter
XPs_dum dummy g_ud pus vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XPs_out
XNs_out vctrl_cp g_do nds vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; large area, low threshold scatter
XNs_dum dummy g_dd nds vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; matches XNs_out
cw_vctrl vctrl_cp vssa 8f                                                                               ; route to filter and comparators

* ------------------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------------------
* Unity-gain follower that holds the dummy branch at vctrl_cp. The nmos pair
* covers the ladder's window at 1.71 to 1.89 V (0.76 to 1.31 V), so the window
* must not be widened downwards.
XNa_p a_dio vctrl_cp a_tail vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2 ; weak inversion, low vgs at 0.8 V
XNa_n dummy dummy a_tail vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2   ; matches XNa_p
XPa_dio a_dio a_dio vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=2 ; diode node near the window centre
XPa_out dummy a_dio vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=2 ; matches XPa_dio
XNa_tail a_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=2  ; 40 uA at 0.1 V saturation
XCdum dummy vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   ; 0.8 pF holds dummy during one-sided pulses

* ------------------------------------------------------------------------------
* Preset select
* ------------------------------------------------------------------------------
* psel1 psel0 = 01, 10, 11 pick vwin_lo, vmid, vwin_hi. Code 00 also routes
* vwin_lo to the pair, which keeps the gate driven while the buffer is off.
XPs0i psel0_b psel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
XNs0i psel0_b psel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XPs1i psel1_b psel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
XNs1i psel1_b psel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XPon_a pon_p psel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, static
XPon_b pon_b psel1 pon_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static
XNon_a pon_b psel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static
XNon_b pon_b psel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, static
XPon_i pon pon_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; drives the park gates
XNon_i pon pon_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; drives the park gates
* reference tree into a gate, so resistance only sets a few ns
XNt_m sel_a psel0_b vmid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; drives one gate
XPt_m sel_a psel0 vmid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; drives one gate
XNt_h sel_a psel0 vwin_hi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; drives one gate
XPt_h sel_a psel0_b vwin_hi vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; drives one gate
XNt_a vsel psel1 sel_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; drives one gate
XPt_a vsel psel1_b sel_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; drives one gate
XNt_l vsel psel1_b vwin_lo vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; drives one gate
XPt_l vsel psel1 vwin_lo vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; drives one gate

* ------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------
* Folded follower that drives vctrl_cp and senses it on a gate. The pmos
* threshold of the standard devices is near 1.2 V, so the folding nodes use
* low-threshold sources and cascodes and the output pmos is fed from its own
* diode. Only the two long standard-threshold output drains touch vctrl_cp,
* and both are parked at zero gate drive while pon is low.
* The cascode gate is taken from a standard-threshold diode on a branch of
* its own, so the folding sources keep roughly the threshold gap of the two
* pmos types across them. A low-threshold diode stacked under the source diode
* needed more than 1.71 V at ss and -40 C and starved every branch.
* bias, 20 and 10 uA
XNp_en p_src pon vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; series enable of both branches, small drop
XNp_bias pb nref p_src vssa sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=4     ; 20 uA, matches XNref
XNp_cbias vbc nref p_src vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2    ; 10 uA, half of XNref
XPp_top pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; source diode, 2.5 uA/um
XPp_cas vbc vbc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; standard diode, 5 uA/um for margin on the folding sources when hot
XPp_off pb pon vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; parks the sources off
XPp_coff vbc pon vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; parks the cascodes off
* input pair, 20 uA a side
XNq_en q_src pon vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; series enable, small drop
XNq_tail q_tail nref q_src vssa sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8 ; 40 uA
XNq_ref f_ref vsel q_tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2 ; low threshold, keeps the tail saturated at 0.76 V and -40 C
XNq_fb f_fb vctrl_cp q_tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=2 ; matches XNq_ref, short for a small gate on vctrl_cp
XNq_off q_tail pon_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; parks the tail at vssa within 1 ns
* folding, 45 uA a side
XPf_ref f_ref pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=2  ; 45 uA, covers the whole tail
XPf_fb f_fb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=2    ; matches XPf_ref
XPc_ref d_dn vbc f_ref vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58      ; cascode, 2 uA/um at 25 uA
XPc_fb d_up vbc f_fb vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58        ; matches XPc_ref
XNd_dn d_dn d_dn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; pull-down diode
XNd_up d_up d_up vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; pull-up path diode
XNd_dnoff d_dn pon_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; parks the output nmos off within 1 ns
XNd_upoff d_up pon_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; parks the pull-up path off
* pull-up path, turned to a standard pmos diode
XNm_up g_up d_up vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; copies XNd_up
XPm_up g_up g_up vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=2        ; diode for the output pmos
XPm_off g_up pon vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; parks the output pmos off within 1 ns
* output, gain of three over the folded currents
XPo_up vctrl_cp g_up vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 nf=6 ; long standard device, 75 uA
XNo_dn vctrl_cp d_dn vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=3    ; long standard device, 75 uA

* ------------------------------------------------------------------------------
* Window comparators
* ------------------------------------------------------------------------------
* The pairs are wired so that one inverter gives the flag polarity. Each
* inverter is skewed high because the pair output only falls to its tail.
XNl_p l_dio vctrl_cp l_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; input pair
XNl_n l_out vwin_lo l_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; input pair
XPl_dio l_dio l_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
XPl_out l_out l_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
XNl_tail l_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 5 uA
XPl_inv vlo l_out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; flag, threshold raised
XNl_inv vlo l_out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; flag, threshold raised
XNh_p h_dio vwin_hi h_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; input pair
XNh_n h_out vctrl_cp h_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; input pair
XPh_dio h_dio h_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
XPh_out h_out h_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; mirror load
XNh_tail h_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 5 uA
XPh_inv vhi h_out vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; flag, threshold raised
XNh_inv vhi h_out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; flag, threshold raised

.ends cp
