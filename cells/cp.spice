* ------------------------------------------------------------------------------
* cp.spice    current-steering charge pump with replica amplifier
* ------------------------------------------------------------------------------

.subckt cp up upb dn dnb miss freeze preset trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi
+ vctrl_cp vlo vhi vdda vssa

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------
XPref ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4          ; 20 uA diode, four units
XPfeed nref ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4       ; 20 uA into the nmos diode
XNref nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4       ; nmos diode, four units
cw_ib ib vssa 5f                                                                                    ; mirror gate bus
cw_nref nref vssa 5f                                                                                ; mirror gate bus

* ------------------------------------------------------------------------------
* Trim decode
* ------------------------------------------------------------------------------
Xtrim_inv0 trim0 vssa vssa vdda vdda trimb0 sky130_fd_sc_hd__inv_1                                  ; local complement
Xtrim_inv1 trim1 vssa vssa vdda vdda trimb1 sky130_fd_sc_hd__inv_1                                  ; local complement
Xtrim_inv2 trim2 vssa vssa vdda vdda trimb2 sky130_fd_sc_hd__inv_1                                  ; local complement
Xtrim_inv3 trim3 vssa vssa vdda vdda trimb3 sky130_fd_sc_hd__inv_1                                  ; local complement

* ------------------------------------------------------------------------------
* Up current DAC
* ------------------------------------------------------------------------------
XPu0 pu ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58               ; base unit, 5 uA
XPu_b0 pu pg0 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58            ; bit 0, 5 uA
XPu_b1 pu pg1 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2        ; bit 1, 10 uA
XPu_b2 pu pg2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4        ; bit 2, 20 uA
XPu_b3 pu pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8        ; bit 3, 40 uA
* Bits switch at the gates to keep the series drop out of the pmos headroom.
XPg_on0 pg0 trimb0 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; gate pass
XNg_on0 pg0 trim0 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; gate pass
XPg_off0 pg0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate park
XPg_on1 pg1 trimb1 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; gate pass
XNg_on1 pg1 trim1 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; gate pass
XPg_off1 pg1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate park
XPg_on2 pg2 trimb2 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; gate pass
XNg_on2 pg2 trim2 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; gate pass
XPg_off2 pg2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate park
XPg_on3 pg3 trimb3 ib vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; gate pass
XNg_on3 pg3 trim3 ib vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; gate pass
XPg_off3 pg3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate park

* ------------------------------------------------------------------------------
* Down current DAC
* ------------------------------------------------------------------------------
XNd0 nd nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; base unit, 5 uA
XNd_b0 nd ng0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; bit 0, 5 uA
XNd_b1 nd ng1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2         ; bit 1, 10 uA
XNd_b2 nd ng2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4         ; bit 2, 20 uA
XNd_b3 nd ng3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8         ; bit 3, 40 uA
XPh_on0 ng0 trimb0 nref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate pass
XNh_on0 ng0 trim0 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; gate pass
XNh_off0 ng0 trimb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; gate park
XPh_on1 ng1 trimb1 nref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate pass
XNh_on1 ng1 trim1 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; gate pass
XNh_off1 ng1 trimb1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; gate park
XPh_on2 ng2 trimb2 nref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate pass
XNh_on2 ng2 trim2 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; gate pass
XNh_off2 ng2 trimb2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; gate park
XPh_on3 ng3 trimb3 nref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; gate pass
XNh_on3 ng3 trim3 nref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; gate pass
XNh_off3 ng3 trimb3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; gate park

* ------------------------------------------------------------------------------
* Switch gating
* ------------------------------------------------------------------------------
* Every switch gate is two stages from the detector, one nand or nor and one
* inverter, so the up and down pulses see the same delay.
Xlive miss freeze vssa vssa vdda vdda live sky130_fd_sc_hd__nor2_1                                  ; neither miss nor freeze
Xkill live vssa vssa vdda vdda kill sky130_fd_sc_hd__inv_1                                          ; complement
Xg_uo upb kill vssa vssa vdda vdda uo_n sky130_fd_sc_hd__nor2_2                                     ; up to output
Xg_uo_i uo_n vssa vssa vdda vdda upb_g sky130_fd_sc_hd__inv_1                                       ; up to output
Xg_ud up live vssa vssa vdda vdda ud_n sky130_fd_sc_hd__nand2_1                                     ; up away from dummy
Xg_ud_i ud_n vssa vssa vdda vdda up_g sky130_fd_sc_hd__inv_1                                        ; up away from dummy
Xg_do dn live vssa vssa vdda vdda do_n sky130_fd_sc_hd__nand2_1                                     ; down to output
Xg_do_i do_n vssa vssa vdda vdda dn_g sky130_fd_sc_hd__inv_1                                        ; down to output
Xg_dd dnb kill vssa vssa vdda vdda dd_n sky130_fd_sc_hd__nor2_2                                     ; down away from dummy
Xg_dd_i dd_n vssa vssa vdda vdda dnb_g sky130_fd_sc_hd__inv_1                                       ; down away from dummy

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
XPs_out vctrl_cp upb_g pu vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; long, low leakage at 125 C
XPs_dum dummy up_g pu vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; matches XPs_out
XNs_out vctrl_cp dn_g nd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; long, low leakage at 125 C
XNs_dum dummy dnb_g nd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; matches XNs_out
cw_pu pu vssa 3f                                                                                    ; DAC drain bus
cw_nd nd vssa 3f                                                                                    ; DAC drain bus
cw_vctrl vctrl_cp vssa 8f                                                                           ; route to filter and comparators

* ------------------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------------------
* Unity-gain follower that holds the dummy branch at vctrl_cp. The nmos pair
* alone covers 0.8 to 1.25 V, so the window must not be widened downwards.
XNa_p a_dio vctrl_cp a_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2; weak inversion, low vgs at 0.8 V
XNa_n dummy dummy a_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  ; matches XNa_p
XPa_dio a_dio a_dio vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  ; weak inversion, high diode node at 1.25 V
XPa_out dummy a_dio vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  ; matches XPa_dio
XNa_tail a_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2; 40 uA at 0.1 V saturation
XCdum dummy vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                               ; 0.8 pF holds dummy during one-sided pulses

* ------------------------------------------------------------------------------
* Preset buffer and switch
* ------------------------------------------------------------------------------
Xpre_inv preset vssa vssa vdda vdda preset_b sky130_fd_sc_hd__inv_1                                 ; switch complement
XNb_p b_dio vmid b_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       ; follower input
XNb_n vmid_buf vmid_buf b_tail vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58; matches XNb_p
XPb_dio b_dio b_dio vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; mirror load
XPb_out vmid_buf b_dio vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; mirror load
XNb_en b_tail preset b_src vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; buffer runs only in preset
XNb_tail b_src nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16  ; 80 uA slews the filter
XNp_sw vctrl_cp preset vmid_buf vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58; long, low leakage at 125 C
XPp_sw vctrl_cp preset_b vmid_buf vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58; long, low leakage at 125 C

* ------------------------------------------------------------------------------
* Window comparators
* ------------------------------------------------------------------------------
XNl_p l_dio vwin_lo l_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; input pair
XNl_n l_out vctrl_cp l_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; input pair
XPl_dio l_dio l_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; mirror load
XPl_out l_out l_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; mirror load
XNl_tail l_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 5 uA
Xl_inv0 l_out vssa vssa vdda vdda l_outb sky130_fd_sc_hd__inv_1                                     ; restore levels
Xl_inv1 l_outb vssa vssa vdda vdda vlo sky130_fd_sc_hd__inv_1                                       ; output drive
XNh_p h_dio vctrl_cp h_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; input pair
XNh_n h_out vwin_hi h_tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; input pair
XPh_dio h_dio h_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; mirror load
XPh_out h_out h_dio vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; mirror load
XNh_tail h_tail nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 5 uA
Xh_inv0 h_out vssa vssa vdda vdda h_outb sky130_fd_sc_hd__inv_1                                     ; restore levels
Xh_inv1 h_outb vssa vssa vdda vdda vhi sky130_fd_sc_hd__inv_1                                       ; output drive

.ends cp
